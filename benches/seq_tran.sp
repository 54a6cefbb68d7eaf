Kazeli sequencer: wake-up and power-down on kit transistor cells (kazeli_seq)
* ==============================================================================================
* seq_tran.sp            sequencer wake-up and power-down on kit cells
* ==============================================================================================
* CLK 10 MHz with 1 ns edges and EN (rises 0.25 us, falls 1.25 us) each through 50 ohm;
* every output loaded with 20 fF (the wiring and input of the block it enables).
* Figures: delays from EN rising to BIAS_EN, CLK_EN, INT_RST falling, READY rising; READY's
* fall after EN falls; seq_off_ok = 1 when, EN low, all outputs sit at their reset levels.
Vddd vddd 0 {vddd}
Vclk clks 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
Rclk clks clk 50
Ven ens 0 pwl(0 0 250n 0 251n {vddd} 1250n {vddd} 1251n 0)
Ren ens en 50
X1 clk en bias_en clk_en int_rst ready vddd 0 kazeli_seq
C1 bias_en 0 20f
C2 clk_en 0 20f
C3 int_rst 0 20f
C4 ready 0 20f
.control
save v(clk) v(en) v(bias_en) v(clk_en) v(int_rst) v(ready) v(vddd)
tran 0.1n 1.5u
let vh = v(vddd)[0]/2
let tb = -1
let tc = -1
let tr = -1
let ti = -1
let tf = -1
meas tran tb TRIG v(en) VAL=$&vh RISE=1 TARG v(bias_en) VAL=$&vh RISE=1
meas tran tc TRIG v(en) VAL=$&vh RISE=1 TARG v(clk_en) VAL=$&vh RISE=1
meas tran tr TRIG v(en) VAL=$&vh RISE=1 TARG v(ready) VAL=$&vh RISE=1
meas tran ti TRIG v(en) VAL=$&vh RISE=1 TARG v(int_rst) VAL=$&vh FALL=1
meas tran tf TRIG v(en) VAL=$&vh FALL=1 TARG v(ready) VAL=$&vh FALL=1
let t_bias_en_ns = tb*1e9
let t_clk_en_ns = tc*1e9
let t_ready_ns = tr*1e9
let t_int_rst_ns = ti*1e9
let t_ready_off_ns = tf*1e9
* levels at the end, EN low for 250 ns: all at reset
let n = length(v(ready)) - 1
let ok = (v(ready)[n] lt vh) & (v(clk_en)[n] lt vh) & (v(bias_en)[n] lt vh) & (v(int_rst)[n] gt vh)
let ok = ok & (tb gt 0) & (tc gt 0) & (tr gt 0) & (ti gt 0) & (tf gt 0)
let seq_off_ok = ok
echo "t_bias_en_ns = $&t_bias_en_ns"
echo "t_clk_en_ns = $&t_clk_en_ns"
echo "t_ready_ns = $&t_ready_ns"
echo "t_int_rst_ns = $&t_int_rst_ns"
echo "t_ready_off_ns = $&t_ready_off_ns"
echo "seq_off_ok = $&seq_off_ok"
.endc
.end
