# The specification table is fixed after the Lab 2 milestone (docs/spec-revision.md).
# This test fails if any limit recorded at the milestone changes or its row disappears.
set milestone_limits {
    gain           5
    flatness       1.5
    s11            -10
    s22            -10
    s12            -12
    p1db           0
    current        20
    area           0.9
    yield          95
    yield_gain     4
    yield_s11      -10
    stability      1
    zin_exact      0.5
    zin_simple     5
    z0_iter        0.5
    term_match     2
    line_l_match   40
    fc_ratio       2.3
}
test "spec limits are those recorded at the Lab 2 milestone" {
    foreach {id limit} $milestone_limits {
        assert {$id in [dalab::spec::ids]} "spec row $id was removed"
        set now [dalab::spec::limit $id]
        assert {$now == $limit} "spec row $id: limit $now, recorded at the milestone as $limit"
        assert {[dalab::spec::get $id revision] ne ""} "spec row $id has no revision reason"
    }
    return "[expr {[llength $milestone_limits]/2}] rows"
}
