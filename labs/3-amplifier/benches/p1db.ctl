* Lab 3 compression block, spliced into corner.sp by the grader where P1dB is asked.
* Available input power is stepped by the amplitude of port 1 (open-circuit A, 50-ohm source:
* P = A^2/(8*50)); the fundamental of v(out) comes from a DFT over the last 8 periods (4 ns)
* of a 10 ns run; 2 ps steps (halving it moved P1dB by 0.007 dB, design-notes.md).
* the sweep's vectors live in the const plot, which every analysis below can reach
setplot const
* time step (s); the DFT window is 8 periods ending at 10 ns, first sample 6 ns + tstep
let tstep = 2e-12
let tstart = 6e-9 + tstep
let f0 = 2e9
* available input powers (dBm)
let npts = 23
let pin  = vector(23)*0
let pout = vector(23)*0
let gain = vector(23)*0
let k = 0
foreach p -30 -20 -15 -10 -8 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 12
  * available power P = A^2/(8*50)  ->  A = sqrt(400*P)
  let amp = sqrt(400*1e-3*10^($p/10))
  alter @v1[sin] = [ 0 $&amp 2e9 ]
  tran $&tstep 10n $&tstart $&tstep
  linearize v(out)
  let vc = mean(v(out)*cos(2*pi*const.f0*time))
  let vs = mean(v(out)*sin(2*pi*const.f0*time))
  let po = 10*log10(4*(vc^2+vs^2)/(2*50)/1e-3)
  let const.pin[const.k] = $p
  let const.pout[const.k] = po
  let const.gain[const.k] = po - $p
  let const.k = const.k + 1
  destroy all
end
setplot const
* small-signal gain from the lowest drive; first crossing of gain_ss - 1 dB
let gss = gain[0]
let p1 = 1e9
let i = 1
while i < npts
  if gain[i] < gss - 1
    let g0 = gain[i-1]
    let g1 = gain[i]
    let x = (g0 - (gss - 1))/(g0 - g1)
    let p1 = pout[i-1] + x*(pout[i] - pout[i-1])
    let pi1 = pin[i-1] + x*(pin[i] - pin[i-1])
    break
  end
  let i = i + 1
end
if p1 > 1e8
  echo RESULT p1db_out_dbm -999
  echo P1DB not reached within the sweep
else
  echo RESULT p1db_out_dbm $&p1
  echo RESULT p1db_in_dbm $&pi1
end
echo RESULT gain_ss_db $&gss
* curve for plots: columns pin_dbm pout_dbm gain_db (a new plot with pin as its scale)
setplot new
let pin_dbm = const.pin
let pout_dbm = const.pout
let gain_db = const.gain
setscale pin_dbm
set wr_singlescale
set wr_vecnames
wrdata p1db.dat pout_dbm gain_db
