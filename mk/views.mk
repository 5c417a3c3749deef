# Hand-over views (views/README.md). Included from the Makefile; standalone:
#   make -f mk/views.mk views          datasheets + symbols + LEF + compiled models
#   make -f mk/views.mk views-test     symbol netlist check + Verilog-A benches
# Targets: views views-datasheets views-sym views-lef views-osdi views-test
# Everything generated goes under build/ except the committed small views in views/.
VIEWS_PDK      := $(or $(PDK_ROOT),/opt/pdk)
VIEWS_MAGICRC  := $(VIEWS_PDK)/sky130A/libs.tech/magic/sky130A.magicrc
VIEWS_XSCHEMRC := $(VIEWS_PDK)/sky130A/libs.tech/xschem/xschemrc
VIEWS_LAB3_CMD := tclsh bin/dalab grade 3 labs/3-amplifier/ref --out build/views-lab3
VIEWS_LAB2_CMD := tclsh bin/dalab grade 2 labs/2-gain-cell/ref --out build/views-lab2
VIEWS_LAB4_CMD := tclsh bin/dalab grade 4 labs/4-layout/ref
VIEWS_OSDI     := build/views/da_amp.osdi build/views/gain_cell.osdi

.PHONY: views views-datasheets views-sym views-lef views-osdi views-test

views: views-datasheets views-sym views-lef views-osdi

# datasheets: run the checker, copy its datasheet.md under a header naming command and date
views-datasheets:
	$(VIEWS_LAB3_CMD)
	$(VIEWS_LAB2_CMD)
	@set -e; d=$$(date -u +%Y-%m-%d); \
	for c in "da_amp|build/views-lab3|$(VIEWS_LAB3_CMD)" "gain_cell|build/views-lab2|$(VIEWS_LAB2_CMD)"; do \
	  cell=$${c%%|*}; rest=$${c#*|}; dir=$${rest%%|*}; cmd=$${rest#*|}; \
	  { echo "<!-- Generated $$d by \`$$cmd\` (copied from $$dir/datasheet.md by \`make views-datasheets\`); do not edit. -->"; \
	    echo; cat $$dir/datasheet.md; } > views/$$cell/datasheet.md; \
	  echo "wrote views/$$cell/datasheet.md"; done

views-sym:
	tclsh views/make_sym.tcl

# LEF of the Lab 4 cells from the .mag that the Lab 4 build writes
views-lef:
	$(VIEWS_LAB4_CMD)
	magic -dnull -noconsole -rcfile $(VIEWS_MAGICRC) views/make_lef.tcl </dev/null >build/views-lef.log 2>&1
	@grep '^RESULT lef\|make_lef:' build/views-lef.log; ! grep -q '^make_lef:' build/views-lef.log

views-osdi: $(VIEWS_OSDI)
build/views/da_amp.osdi: views/da_amp/da_amp.va
	@mkdir -p build/views
	openvaf $< -o $@
build/views/gain_cell.osdi: views/gain_cell/gain_cell.va
	@mkdir -p build/views
	openvaf $< -o $@

views-test: views-osdi
	@mkdir -p build/views/symtest
	cp views/test/sym_test.sch build/views/symtest/top.sch
	printf 'source %s\nappend XSCHEM_LIBRARY_PATH :%s/views/da_amp:%s/views/gain_cell:%s/views/gate_bias\n' \
	  $(VIEWS_XSCHEMRC) $(CURDIR) $(CURDIR) $(CURDIR) > build/views/symtest/xschemrc
	cd build/views/symtest && xschem -n -s -q -x --rcfile ./xschemrc -o . top.sch >xschem.log 2>&1
	@grep -qx 'xamp rf_in rf_out VDD GND da_amp' build/views/symtest/top.spice && \
	 grep -qx 'xgc d1 g1 GND gain_cell' build/views/symtest/top.spice && \
	 grep -qx 'xgb VDD g1 GND gate_bias' build/views/symtest/top.spice && echo "symbols: netlist lines ok"
	ngspice -b views/da_amp/test/da_amp_va_bench.sp 2>&1 | grep -E '^s21_2g|^RESULT|^-i\(vdd\)'
	ngspice -b views/gain_cell/test/gain_cell_va_bench.sp 2>&1 | grep -E '^av_1g|^-i\(vd\)|^v\(d\)'
