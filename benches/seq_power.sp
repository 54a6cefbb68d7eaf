Kazeli sequencer: VDDD ramp from zero with EN low, and with EN tied high (kazeli_seq)
* ==============================================================================================
* seq_power.sp           sequencer power-up on kit cells
* ==============================================================================================
.param tramp  = 10u
.param period = 100n
.param ten    = {tramp + period + 30n}
.param tstop  = {tramp + 1u}
.csparam tramp  = {tramp}
.csparam period = {period}
.csparam tstop  = {tstop}

* ==============================================================================================
* Supply, clock and EN
* ==============================================================================================
* CLK and EN are unit waveforms scaled by VDDD, as a driver on the same supply gives them.
* CLK crosses half supply rising at 0.5 ns + k period.
Vddd   vddd   0  pwl(0 0 {tramp} {vddd})
Vunit  unit   0  pulse(0 1 0 1n 1n {period/2 - 1n} {period})
Bclk   clks   0  v = v(vddd) * v(unit)
Venu   enu    0  pwl(0 0 {ten} 0 {ten + 1n} 1)
Ben    ens    0  v = v(vddd) * v(enu)

* EN low through the ramp and 130 ns after it
Rclk1  clks   clk1  50
Ren1   ens    en1   50
X1     clk1 en1 bias_en1 clk_en1 int_rst1 ready1 vddd 0 kazeli_seq
C11    bias_en1  0  20f
C12    clk_en1   0  20f
C13    int_rst1  0  20f
C14    ready1    0  20f

* EN tied to VDDD
Rclk2  clks   clk2  50
Ren2   vddd   en2   50
X2     clk2 en2 bias_en2 clk_en2 int_rst2 ready2 vddd 0 kazeli_seq
C21    bias_en2  0  20f
C22    clk_en2   0  20f
C23    int_rst2  0  20f
C24    ready2    0  20f

.control
option klu
save v(vddd) v(en1) v(bias_en1) v(clk_en1) v(int_rst1) v(ready1) v(bias_en2) v(clk_en2) v(int_rst2) v(ready2)
* The outputs are read mid-phase, where they are flat: no finer step is needed (a 1 ns step
* gave the same delays and edge counts at tt).
tran 20n $&tstop

* ==============================================================================================
* Levels and delays
* ==============================================================================================
let vfin  = v(vddd)[length(v(vddd)) - 1]
let vh    = vfin / 2
let vlow  = 0.2 * vfin
let vhigh = 0.8 * vfin

* reset count N_RST
let nrst  = 2

* EN rising, delays to CLK_EN and READY
let tn = -1
let tc = -1
let tr = -1
meas tran tn WHEN v(en1)=$&vh RISE=1
meas tran tc TRIG v(en1) VAL=$&vh RISE=1 TARG v(clk_en1) VAL=$&vh RISE=1
meas tran tr TRIG v(en1) VAL=$&vh RISE=1 TARG v(ready1) VAL=$&vh RISE=1
let t_clk_en_ns = tc * 1e9
let t_ready_ns  = tr * 1e9

* ==============================================================================================
* Outputs sampled mid-phase from the ramp's end
* ==============================================================================================
* Each output is read a quarter period after each CLK edge and held to the sequence counted in
* rising edges since EN rose (reset levels before it). The EN-high instance is held to READY's
* state and gates nothing.
let s = period / 4 + 0.5n + period / 2 * (floor((tramp - 0.5n) / (period / 2)) + 1)
let wrong        = 0
let samples      = 0
let edges_clk_en = -1
let edges_ready  = -1
let not_ready    = 0
let want  = vector(4)
let ready = vector(4)
let ready[0] = 1
let ready[1] = 1
let ready[2] = 0
let ready[3] = 1
while s lt tstop - period / 4
  let n     = floor(mean(time lt s) * length(time) + 0.5)
  let on    = s gt tn
  let edges = on * (floor((s - 0.5n) / period) - floor((tn - 0.5n) / period))
  let want[0] = on
  let want[1] = on * (edges ge 2)
  let want[3] = on * (edges ge nrst + 2)
  let want[2] = 1 - want[3]

  * EN low, then high
  let i = 0
  foreach out bias_en1 clk_en1 int_rst1 ready1
    let level = v($out)[n]
    let wrong = wrong + want[i] * (level lt vhigh) + (1 - want[i]) * (level gt vlow)
    let i = i + 1
  end
  let first = (edges_clk_en lt 0) * (v(clk_en1)[n] gt vhigh)
  if first
    let edges_clk_en = edges
  end
  let first = (edges_ready lt 0) * (v(ready1)[n] gt vhigh)
  if first
    let edges_ready = edges
  end

  * EN tied high
  let i = 0
  foreach out bias_en2 clk_en2 int_rst2 ready2
    let level = v($out)[n]
    let not_ready = not_ready + ready[i] * (level lt vhigh) + (1 - ready[i]) * (level gt vlow)
    let i = i + 1
  end

  let samples = samples + 1
  let s = s + period / 2
end

* A delay or edge count that was never found counts as wrong.
let wrong = wrong + (tn lt 0) + (tc lt 0) + (tr lt 0) + (edges_clk_en lt 0) + (edges_ready lt 0)

* EN tied high: VDDD at READY's last rise
let en_high_ready_vddd = vecmax(v(vddd) * (v(ready2) lt v(vddd) / 2))

echo "samples = $&samples"
echo "wrong_outputs = $&wrong"
echo "edges_clk_en = $&edges_clk_en"
echo "edges_ready = $&edges_ready"
echo "t_clk_en_ns = $&t_clk_en_ns"
echo "t_ready_ns = $&t_ready_ns"
echo "en_high_ready_vddd = $&en_high_ready_vddd"
echo "en_high_not_ready = $&not_ready"
.endc
.end
