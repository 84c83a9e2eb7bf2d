integrator: resonator settling and path gains on transistors
* ============================================================================
* integrator.sp  phi1 and phi2 settling, round trip of each path
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/resonator.spice

.param period = 50n

* -- supplies --------------------------------------------------------------------
VDDA  vdda_src 0 {vdd}
RDDA  vdda_src VDDA 0.5
VDDD  vddd_src 0 {vddd}
RDDD  vddd_src VDDD 0.5
VBENCH vbench 0 {vddd}

* -- input ---------------------------------------------------------------------------
* -0.3 V differential with the DAC at -VFS puts the peak state, 0.36 V, into
* each path at its first visit after reset; +0.6 V then cancels the DAC, so
* the second visit only reads the packet back
VINP  inp_src 0 pwl(0 {vdd/2 - 0.15} 1085n {vdd/2 - 0.15} 1085.2n {vdd/2 + 0.3})
VINN  inn_src 0 pwl(0 {vdd/2 + 0.15} 1085n {vdd/2 + 0.15} 1085.2n {vdd/2 - 0.3})
RINP  inp_src INP 200
RINN  inn_src INN 200
VRFP  refp_src 0 {vdd/2 + 0.3}
VRFN  refn_src 0 {vdd/2 - 0.3}
RRFP  refp_src VREFP 50
RRFN  refn_src VREFN 50
CRFP  VREFP 0 100p
CRFN  VREFN 0 100p
* the reference current comes from a pmos mirror on the bench supply, so it
* collapses once power-down clamps the pin to the rail
IREFB iref_diode 0 10u
XMRF1 iref_diode iref_diode vbench vbench sg13_lv_pmos w=4u l=1u ng=1
XMRF2 IREF       iref_diode vbench vbench sg13_lv_pmos w=4u l=1u ng=1

* -- clock, power-down and reset ------------------------------------------------------
* clock rises at 25 ns + k*50 ns; reset ends 2 ns before the edge at 1025 ns
VCLK  clk_src 0 pulse(0 {vddd} {period/2} 100p 100p {period/2 - 100p} {period})
RCLK  clk_src clk_in 100
XCLKB CLK clk_in vbench 0 sg13g2_buf_2
VPD   pd_src 0 pwl(0 {vddd} 50n {vddd} 50.1n 0)
XPDB  PD pd_src vbench 0 sg13g2_buf_1
VRST  rst_src 0 pwl(0 {vddd} 1023n {vddd} 1023.1n 0)
XRSTB RST rst_src vbench 0 sg13g2_buf_1

* -- blocks --------------------------------------------------------------------------
* the comparator is replaced by a held decision, so the DAC stays at -VFS
XBIAS IREF PD VBP VBPC VBNC VBNS VBN VCMO VCMI VDDA 0 bias
XPHASES CLK PD P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B VDDD 0 phases
XRES INP INN VREFP VREFN OUTP OUTN 0 DOUT VCMO VCMI VBP VBPC VBNC VBNS VBN
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST PD VDDA VDDD 0 resonator
* comparator input load
CCMPP OUTP 0 20f
CCMPN OUTN 0 20f

.control
save v(P1) v(P2) v(A1) v(OUTP) v(OUTN)
tran 0.05n 1.35u 0 0.1n uic
let p1 = v(P1)
let p2 = v(P2)
let a1 = v(A1)
let vod = v(OUTP) - v(OUTN)
set wr_singlescale
set wr_vecnames
wrdata integrator.txt p1 p2 a1 vod
.endc
.end
