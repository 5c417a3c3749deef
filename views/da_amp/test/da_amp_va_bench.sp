* da_amp Verilog-A model bench: S21 (AC) and output P1dB at 2 GHz (transient, DFT),
* the same definitions as labs/3-amplifier/benches (50-ohm source, available power
* P = A^2/(8*50), fundamental of v(out) over the last 8 periods of 10 ns).
* Run from the repository root after `make -f mk/views.mk views-osdi`:
*   ngspice -b views/da_amp/test/da_amp_va_bench.sp
.model damod da_amp
V1 src 0 dc 0 ac 1 sin(0 0.02 2e9)
Rs src in 50
Vdd vdd 0 1.8
Namp in out vdd 0 damod
Rl out 0 50
.control
pre_osdi build/views/da_amp.osdi
op
print -i(vdd)
ac lin 8 0.5e9 4e9
let s21db = db(2*v(out))
print s21db
meas ac s21_2g find s21db at=2e9
setplot const
let pin  = vector(23)*0
let pout = vector(23)*0
let gain = vector(23)*0
let k = 0
foreach p -30 -20 -15 -10 -8 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 12
  let amp = sqrt(400*1e-3*10^($p/10))
  alter @v1[sin] = [ 0 $&amp 2e9 ]
  tran 2e-12 10n 6.002e-9 2e-12
  linearize v(out)
  let vc = mean(v(out)*cos(2*pi*2e9*time))
  let vs = mean(v(out)*sin(2*pi*2e9*time))
  let po = 10*log10(4*(vc^2+vs^2)/(2*50)/1e-3)
  let const.pin[const.k] = $p
  let const.pout[const.k] = po
  let const.gain[const.k] = po - $p
  let const.k = const.k + 1
  destroy all
end
setplot const
print pin pout gain
let gss = gain[0]
let i = 1
let done = 0
while i < 23
  if done = 0
    if gain[i] < gss - 1
      let g0 = gain[i-1]
      let g1 = gain[i]
      let fr = (g0 - (gss - 1))/(g0 - g1)
      let ip1 = pin[i-1] + fr*(pin[i] - pin[i-1])
      let op1 = ip1 + gss - 1
      echo "RESULT va gain_ss_2g_tran $&gss dB"
      echo "RESULT va ip1db $&ip1 dBm"
      echo "RESULT va op1db $&op1 dBm"
      let done = 1
    end
  end
  let i = i + 1
end
.endc
.end
