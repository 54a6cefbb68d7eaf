kazeli_clkgen phases, gaps, edges and current at 10 MHz with switch loads
* ==============================================================================================
* clkgen_phases.sp       clock generator phases, gaps, edges and current
* ==============================================================================================
* CLK: 10 MHz square, 1 ns edges, through 50 ohm. CLK_EN (a flip-flop on the same supply,
* modelled as a 0.1 ns edge through 2 kohm) rises 0.3 ns after CLK crosses mid-supply at 210.5 ns,
* falls at 810.8 ns (any time: it is cleared asynchronously); CLK stops low after 860 ns.
* Load of every phase pair: 28 kazeli_tg (P line on the NMOS gates, PB line on the PMOS gates),
* channels at VDDA/2; the P lines get 0.3 pF MIM more for wiring. At ss_cold a P line is then about
* 0.65 pF and a PB line about 0.68 pF (tg_ron: 12.3 and 24.3 fF a switch).
* Windows: 10-200 ns CLK running with CLK_EN low (ioff_run_na), 405-805 ns enabled (idd_ua; gaps,
* edges over four periods), 950-1050 ns CLK static and CLK_EN low (ioff_na).
X1 clk en p1 p1b p1e p1eb p2 p2b p2e p2eb vdda 0 kazeli_clkgen
Vdd vdda 0 {vdd}
Vddl vddl 0 {vdd}
Vcm vcm 0 {vdd/2}
Vck ckp 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
Bck cks 0 V = time < 860n ? v(ckp) : 0
Rck cks clk 50
Ven ens 0 pwl(0 0 210.8n 0 210.9n {vdd} 810.8n {vdd} 810.9n 0)
Ren ens en 2k
XLp1_0 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_1 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_2 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_3 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_4 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_5 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_6 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_7 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_8 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_9 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_10 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_11 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_12 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_13 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_14 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_15 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_16 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_17 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_18 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_19 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_20 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_21 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_22 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_23 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_24 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_25 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_26 vcm vcm p1 p1b vddl 0 kazeli_tg
XLp1_27 vcm vcm p1 p1b vddl 0 kazeli_tg
XCp1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1 m=1
XLp1e_0 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_1 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_2 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_3 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_4 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_5 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_6 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_7 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_8 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_9 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_10 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_11 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_12 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_13 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_14 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_15 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_16 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_17 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_18 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_19 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_20 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_21 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_22 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_23 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_24 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_25 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_26 vcm vcm p1e p1eb vddl 0 kazeli_tg
XLp1e_27 vcm vcm p1e p1eb vddl 0 kazeli_tg
XCp1e p1e 0 sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1 m=1
XLp2_0 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_1 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_2 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_3 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_4 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_5 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_6 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_7 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_8 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_9 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_10 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_11 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_12 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_13 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_14 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_15 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_16 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_17 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_18 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_19 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_20 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_21 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_22 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_23 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_24 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_25 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_26 vcm vcm p2 p2b vddl 0 kazeli_tg
XLp2_27 vcm vcm p2 p2b vddl 0 kazeli_tg
XCp2 p2 0 sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1 m=1
XLp2e_0 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_1 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_2 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_3 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_4 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_5 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_6 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_7 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_8 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_9 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_10 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_11 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_12 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_13 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_14 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_15 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_16 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_17 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_18 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_19 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_20 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_21 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_22 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_23 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_24 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_25 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_26 vcm vcm p2e p2eb vddl 0 kazeli_tg
XLp2e_27 vcm vcm p2e p2eb vddl 0 kazeli_tg
XCp2e p2e 0 sky130_fd_pr__cap_mim_m3_1 W=12.25 L=12.25 MF=1 m=1
.control
save p1 p1b p1e p1eb p2 p2b p2e p2eb i(Vdd) clk en vdda
tran 50p 1050n
meas tran vsup find v(vdda) at=1n
let vh = vsup/2
let v10 = vsup*0.1
let v90 = vsup*0.9
meas tran iavg avg i(Vdd) from=405n to=805n
meas tran irun avg i(Vdd) from=10n to=200n
meas tran istat avg i(Vdd) from=950n to=1050n
let idd_ua = -iavg*1e6
let ioff_run_na = -irun*1e9
let ioff_na = -istat*1e9
print idd_ua ioff_run_na ioff_na
* phases while disabled: all low, complements high
meas tran m1 max v(p1) from=10n to=200n
meas tran m2 max v(p1e) from=10n to=200n
meas tran m3 max v(p2) from=10n to=200n
meas tran m4 max v(p2e) from=10n to=200n
meas tran m5 max v(p1) from=830n to=1050n
meas tran m6 max v(p1e) from=830n to=1050n
meas tran m7 max v(p2) from=830n to=1050n
meas tran m8 max v(p2e) from=830n to=1050n
meas tran n1 min v(p1b) from=10n to=200n
meas tran n2 min v(p2eb) from=830n to=1050n
compose offv values $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7 $&m8
compose offb values $&n1 $&n2
let off_max_v = vecmax(offv)
let offb_min_v = vecmin(offb)
print off_max_v offb_min_v
* first phase after enable
meas tran tp1r when v(p1)=vh rise=1
meas tran tp1f when v(p1)=vh fall=1
meas tran tp2r when v(p2)=vh rise=1
meas tran tp1er when v(p1e)=vh rise=1
let first_p1_ns = (tp1f-tp1r)*1e9
let first_ok = tp2r gt tp1r
let first_start_ns = (tp1er-210.5e-9)*1e9
print first_p1_ns first_ok first_start_ns
* per period: gaps, early phases, complements, edges
let gapmin = 1
let gapmax = 0
let earlymin = 1
let earlymax = 0
let skewmax = 0
let edgemax = 0
let fullmin = 1
let m = 4
while m < 8
  let ta = 5.5e-9 + m*100e-9
  let tb = 55.5e-9 + m*100e-9
  meas tran a1 when v(p2)=vh fall=1 td=$&ta
  meas tran a2 when v(p1e)=vh rise=1 td=$&ta
  meas tran a3 when v(p1)=vh rise=1 td=$&ta
  meas tran a4 when v(p2e)=vh fall=1 td=$&ta
  meas tran a5 when v(p2)=v10 fall=1 td=$&ta
  meas tran a6 when v(p1e)=v10 rise=1 td=$&ta
  meas tran a7 when v(p1)=v10 rise=1 td=$&ta
  meas tran b1 when v(p1)=vh fall=1 td=$&tb
  meas tran b2 when v(p2e)=vh rise=1 td=$&tb
  meas tran b3 when v(p2)=vh rise=1 td=$&tb
  meas tran b4 when v(p1e)=vh fall=1 td=$&tb
  meas tran b5 when v(p1)=v10 fall=1 td=$&tb
  meas tran b6 when v(p2e)=v10 rise=1 td=$&tb
  meas tran b7 when v(p2)=v10 rise=1 td=$&tb
  let g = vector(4)
  let g[0] = a2-a1
  let g[1] = a3-a1
  let g[2] = b2-b1
  let g[3] = b3-b1
  if vecmin(g) < gapmin
    let gapmin = vecmin(g)
  end
  if vecmax(g) > gapmax
    let gapmax = vecmax(g)
  end
  let e = vector(2)
  let e[0] = b1-b4
  let e[1] = a1-a4
  if vecmin(e) < earlymin
    let earlymin = vecmin(e)
  end
  if vecmax(e) > earlymax
    let earlymax = vecmax(e)
  end
  let f = vector(4)
  let f[0] = a6-a5
  let f[1] = a7-a5
  let f[2] = b6-b5
  let f[3] = b7-b5
  if vecmin(f) < fullmin
    let fullmin = vecmin(f)
  end
  foreach ln p1 p1e p2 p2e
    meas tran c1 when v($ln)=vh rise=1 td=$&ta
    meas tran c2 when v($ln)=vh fall=1 td=$&ta
    meas tran d1 when v({$ln}b)=vh fall=1 td=$&ta
    meas tran d2 when v({$ln}b)=vh rise=1 td=$&ta
    let sk1 = abs(d1-c1)
    let sk2 = abs(d2-c2)
    if sk1 > skewmax
      let skewmax = sk1
    end
    if sk2 > skewmax
      let skewmax = sk2
    end
  end
  foreach ln p1 p1b p1e p1eb p2 p2b p2e p2eb
    meas tran r1 when v($ln)=v10 rise=1 td=$&ta
    meas tran r2 when v($ln)=v90 rise=1 td=$&ta
    meas tran r3 when v($ln)=v90 fall=1 td=$&ta
    meas tran r4 when v($ln)=v10 fall=1 td=$&ta
    let ed1 = r2-r1
    let ed2 = r4-r3
    if ed1 > edgemax
      let edgemax = ed1
    end
    if ed2 > edgemax
      let edgemax = ed2
    end
  end
  let m = m + 1
end
meas tran w1r when v(p1)=vh rise=1 td=605n
meas tran w1f when v(p1)=vh fall=1 td=605n
meas tran w2r when v(p2)=vh rise=1 td=655n
meas tran w2f when v(p2)=vh fall=1 td=655n
let p1_width_ns = (w1f-w1r)*1e9
let p2_width_ns = (w2f-w2r)*1e9
let gap_min_ns = gapmin*1e9
let gap_max_ns = gapmax*1e9
let early_ns = earlymin*1e9
let early_max_ns = earlymax*1e9
let full_fall_margin_ns = fullmin*1e9
let skew_max_ns = skewmax*1e9
let edge_max_ns = edgemax*1e9
print gap_min_ns gap_max_ns early_ns early_max_ns full_fall_margin_ns skew_max_ns edge_max_ns p1_width_ns p2_width_ns
.endc
.end
