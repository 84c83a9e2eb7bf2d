phases: non-overlap gaps, early phases, path sequence and supply current
* ============================================================================
* phases.sp  four-phase generator transient bench
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* -- device under test -----------------------------------------------------
Xdut clk pd p1 p1b p2 p2b p1e p2e a1 a1b a2 a2b b1 b1b b2 b2b vddd 0 phases

* -- supplies --------------------------------------------------------------
* the clock buffer has its own supply so that iddd is the generator alone
Vddd vddd 0 {vddd}
Vbuf vbuf 0 {vdd}

* -- clock and power-down --------------------------------------------------
* CLK rises at 25 ns + 50 ns k. PD falls 1 ns after the rising edge at 75 ns,
* as a synchroniser clocked by CLK would release it.
Vclk  clks 0 PULSE(0 {vddd} 25n 100p 100p 24.9n 50n)
Rclk  clks clkin 1k
Xbuf  clk clkin vbuf 0 sg13g2_buf_1
Vpd   pds  0 PWL(0 {vddd} 76n {vddd} 76.2n 0)
Rpd   pds  pd 1k

* -- loads -----------------------------------------------------------------
Cp1  p1  0 120f
Cp1b p1b 0 120f
Cp2  p2  0 120f
Cp2b p2b 0 120f
Cp1e p1e 0 60f
Cp2e p2e 0 60f
* path phases: the resonator's switch gates at 1.8 fF/um (nmos) and
* 1.5 fF/um (pmos), the kit's on-state gate capacitance at l=0.13u
Ca1  a1  0 130f
Ca1b a1b 0 170f
Ca2  a2  0 80f
Ca2b a2b 0 85f
Cb1  b1  0 130f
Cb1b b1b 0 170f
Cb2  b2  0 80f
Cb2b b2b 0 85f

.control
set wr_singlescale
tran 20p 420n 0 100p

let vdd1 = v(vddd)[0]
let vh   = 0.5*vdd1
let vlo  = 0.1*vdd1
let vhi  = 0.9*vdd1
let vrun = 0.2*vdd1

* -- supply current --------------------------------------------------------
meas tran iavg avg i(Vddd) from=175n to=375n
let iddd_ua = -1e6*iavg
echo "iddd_ua = $&iddd_ua"

* -- power-down state -------------------------------------------------------
* PD holds through a CLK edge at 25 ns; sampled with CLK high and low
meas tran ipd avg i(Vddd) from=30n to=48n
let iddd_pd_ua = -1e6*ipd
echo "iddd_pd_ua = $&iddd_pd_ua"
let pd_errors = 0
foreach tp 45n 70n
  foreach s p1 p2 p1e p2e a1 a2 b1 b2
    meas tran vs find v($s) at=$tp
    let pd_errors = pd_errors + (vs gt vlo)
  end
  foreach s p1b p2b a1b a2b b1b b2b
    meas tran vs find v($s) at=$tp
    let pd_errors = pd_errors + (vs lt vhi)
  end
end
echo "pd_errors = $&pd_errors"

* -- path sequence ---------------------------------------------------------
* Periods 0 to 6 follow PD. Path A owns the even periods. Each phase is
* sampled in its middle.
let wrong = 0
let n = 0
let pa = 1
while n < 7
  let t1 = 75n + 50n*n + 12.5n
  let t2 = t1 + 25n
  meas tran sa1 find v(a1) at=$&t1
  meas tran sb1 find v(b1) at=$&t1
  meas tran sp1 find v(p1) at=$&t1
  meas tran sa2 find v(a2) at=$&t2
  meas tran sb2 find v(b2) at=$&t2
  meas tran sp2 find v(p2) at=$&t2
  let wrong = wrong + abs((sa1 gt vh) - pa) + abs((sb1 gt vh) - 1 + pa)
  let wrong = wrong + abs((sa2 gt vh) - pa) + abs((sb2 gt vh) - 1 + pa)
  let wrong = wrong + (sp1 lt vh) + (sp2 lt vh)
  let pa = 1 - pa
  let n = n + 1
end

* -- pulse count -----------------------------------------------------------
* Rising crossings of 20% of VDDD over the whole run, power-down included,
* so that runt pulses count too. Path A has four pulses, path B three.
let extra = 0
foreach s a1 a2
  let d = v($s) gt vrun
  let m = length(d)
  let pulses = mean((d[1,m-1] - d[0,m-2]) gt 0)*(m - 1)
  let extra = extra + abs(pulses - 4)
end
foreach s b1 b2
  let d = v($s) gt vrun
  let m = length(d)
  let pulses = mean((d[1,m-1] - d[0,m-2]) gt 0)*(m - 1)
  let extra = extra + abs(pulses - 3)
end
let glitches = floor(wrong + extra + 0.5)
echo "glitches = $&glitches"

* -- gaps, early phases and edges ------------------------------------------
* Window w holds one hand-over, phi1 to phi2 at the falling CLK edge when w
* is even, phi2 to phi1 at the rising edge when w is odd. A gap is an
* on-edge of the incoming family less an off-edge of the outgoing one.
* The smallest gap takes every pair, complements included, because a gate
* still conducts until both of its sides are off. The largest gap is the
* time lost between true phases, so it leaves out the complements and the
* early phase's falling edge, which is early by design.
let gap_lo = 1
let gap_hi = 0
let lead_lo = 1
let lead_hi = 0
let skew_hi = 0
let edge_hi = 0
let w = 0
while w < 12
  let tc = 100n + 25n*w
  let tw = tc - 1n
  let n = floor(w/2)
  if (w % 2) = 0
    if (n % 2) = 0
      set offt = ( p1 a1 )
      set offc = ( p1b a1b )
      set ont = ( p2 a2 )
      set onc = ( p2b a2b )
    else
      set offt = ( p1 b1 )
      set offc = ( p1b b1b )
      set ont = ( p2 b2 )
      set onc = ( p2b b2b )
    end
    set offm = p1
    set onm = p2
    set offe = p1e
    set one = p2e
  else
    if (n % 2) = 0
      set offt = ( p2 a2 )
      set offc = ( p2b a2b )
      set ont = ( p1 b1 )
      set onc = ( p1b b1b )
    else
      set offt = ( p2 b2 )
      set offc = ( p2b b2b )
      set ont = ( p1 a1 )
      set onc = ( p1b a1b )
    end
    set offm = p2
    set onm = p1
    set offe = p2e
    set one = p1e
  end

  * outgoing family
  let off_first = 1
  let off_last = 0
  foreach s $offt
    meas tran tx when v($s)=$&vh fall=1 td=$&tw
    meas tran tedge trig v($s) val=$&vhi fall=1 td=$&tw targ v($s) val=$&vlo fall=1 td=$&tw
    let off_first = min(off_first, tx)
    let off_last = max(off_last, tx)
    let edge_hi = max(edge_hi, tedge)
  end
  foreach s $offc
    meas tran tx when v($s)=$&vh rise=1 td=$&tw
    meas tran tedge trig v($s) val=$&vlo rise=1 td=$&tw targ v($s) val=$&vhi rise=1 td=$&tw
    let off_last = max(off_last, tx)
    let edge_hi = max(edge_hi, tedge)
  end
  meas tran tmain when v($offm)=$&vh fall=1 td=$&tw
  meas tran tearly when v($offe)=$&vh fall=1 td=$&tw
  meas tran tedge trig v($offe) val=$&vhi fall=1 td=$&tw targ v($offe) val=$&vlo fall=1 td=$&tw
  let edge_hi = max(edge_hi, tedge)
  let lead_lo = min(lead_lo, tmain - tearly)
  let lead_hi = max(lead_hi, tmain - tearly)
  let off_last = max(off_last, tearly)

  * incoming family
  let on_first = 1
  let on_last = 0
  foreach s $ont
    meas tran tx when v($s)=$&vh rise=1 td=$&tw
    meas tran tedge trig v($s) val=$&vlo rise=1 td=$&tw targ v($s) val=$&vhi rise=1 td=$&tw
    let on_first = min(on_first, tx)
    let on_last = max(on_last, tx)
    let edge_hi = max(edge_hi, tedge)
  end
  foreach s $onc
    meas tran tx when v($s)=$&vh fall=1 td=$&tw
    meas tran tedge trig v($s) val=$&vhi fall=1 td=$&tw targ v($s) val=$&vlo fall=1 td=$&tw
    let on_first = min(on_first, tx)
    let edge_hi = max(edge_hi, tedge)
  end
  meas tran tmain when v($onm)=$&vh rise=1 td=$&tw
  meas tran tearly when v($one)=$&vh rise=1 td=$&tw
  meas tran tedge trig v($one) val=$&vlo rise=1 td=$&tw targ v($one) val=$&vhi rise=1 td=$&tw
  let edge_hi = max(edge_hi, tedge)
  let skew_hi = max(skew_hi, abs(tearly - tmain))
  let on_first = min(on_first, tearly)
  let on_last = max(on_last, tearly)

  let gap_lo = min(gap_lo, on_first - off_last)
  let gap_hi = max(gap_hi, on_last - off_first)
  let w = w + 1
end

let gap_min_ns = 1e9*gap_lo
let gap_max_ns = 1e9*gap_hi
let early_lead_min_ns = 1e9*lead_lo
let early_lead_max_ns = 1e9*lead_hi
let rise_skew_ns = 1e9*skew_hi
let edge_ns = 1e9*edge_hi
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "early_lead_max_ns = $&early_lead_max_ns"
echo "rise_skew_ns = $&rise_skew_ns"
echo "edge_ns = $&edge_ns"
.endc

.end
