* ============================================================================
* comparator.spice  StrongARM comparator with output SR latch
* ============================================================================

.subckt comparator INP INN CLK PD OUTP OUTN DITP DITN VDDA VSS

* -- clock inverter ---------------------------------------------------------
XMCKP CLKB CLK  VDDA VDDA sg13_lv_pmos w=2u   l=0.13u ng=1
XMCKN CLKB CLK  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* -- tail ------------------------------------------------------------------
* PD opens the tail, so no branch conducts while the latch is forced
XMPD  TOP  PD   VDDA VDDA sg13_lv_pmos w=8u   l=0.13u ng=2
* both tail switches wide, leaving the pair sources within 10 mV of VDDA
XMTL  TAIL CLKB TOP  VDDA sg13_lv_pmos w=8u   l=0.13u ng=2

* -- input pair ------------------------------------------------------------
* PMOS because the inputs sit at mid-rail or below. The pair current sets
* the decision time at 1.08 V, hence 16u; offset sigma is about 3 mV and
* the input stays under 25 fF.
XMIP  DP   INP  TAIL VDDA sg13_lv_pmos w=16u  l=0.13u ng=4
XMIN  DN   INN  TAIL VDDA sg13_lv_pmos w=16u  l=0.13u ng=4

* -- dither -----------------------------------------------------------------
* DITP low raises the trip point (INP - INN at which OUTP goes high) by about
* 14.5 mV at tt, DITN low lowers it as much, and both high leave it alone.
* That is 4% of the 0.36 V peak state, the share at which the model's least
* SNDR over mismatch was best. Each input turns on a weak PMOS that feeds its
* own side from the tail and a PMOS capacitor that loads the other side. The
* capacitor's share grows with the pair overdrive and the current's share
* where the pair is weak (ss, cold), so the shift stays within 13 to 20 mV
* over corners. The feeds reach VDDA only through the tail switches, so
* power-down leaves no path.
XMDIP DP   DITP TAIL VDDA sg13_lv_pmos w=0.6u l=3u   ng=1
XMDCP DN   DITP DN   VDDA sg13_lv_pmos w=3.4u  l=0.5u ng=1
XMDIN DN   DITN TAIL VDDA sg13_lv_pmos w=0.6u l=3u   ng=1
XMDCN DP   DITN DP   VDDA sg13_lv_pmos w=3.4u  l=0.5u ng=1

* -- regenerative latch ----------------------------------------------------
* small devices keep LP and LN light, since the pair current charges them
XMLPP LP   LN   DN   VDDA sg13_lv_pmos w=2u   l=0.13u ng=1
XMLPN LN   LP   DP   VDDA sg13_lv_pmos w=2u   l=0.13u ng=1
XMLNP LP   LN   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMLNN LN   LP   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* -- precharge -------------------------------------------------------------
XMRLP LP   CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRLN LN   CLKB VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
* DP and DN are equalised but not discharged, so evaluation starts with
* them near the PMOS threshold. Equalising removes the memory of a large
* input, which made the next 10 mV decision wrong without it.
XMEQ  DP   CLKB DN   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* -- power-down clamps ------------------------------------------------------
* CLK may be parked high in power-down, so PD holds LP and LN low itself.
* A floating symmetric latch settles at its metastable point in simulation.
XMFLP LP   PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFLN LN   PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* -- SR latch --------------------------------------------------------------
* NOR pair, because the StrongARM outputs rest low. LP and LN see equal
* gates; the first PMOS of each stack is kept small for that load.
XMOP1 OP1  LN   VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1
XMOP2 OUTP OUTN OP1  VDDA sg13_lv_pmos w=3u   l=0.13u ng=1
XMON1 OUTP LN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMON2 OUTP OUTN VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
* PD clear; it outdrives the PMOS stack until OUTN rises and cuts it off
XMON3 OUTP PD   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

XMNP1 NP1  LP   VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1
XMNP2 OUTN OUTP NP1  VDDA sg13_lv_pmos w=3u   l=0.13u ng=1
XMNN1 OUTN LP   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNN2 OUTN OUTP VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator
