* ============================================================================
* guarel.spice  Guarel modulator macro, analog top level
* ============================================================================

* The wake-up sequencer (rtl/sequencer.sv) drives PD, PD1, PD2, RST, DITH and
* M4Q and makes VALID beside this netlist; the benches co-simulate it.
* M4Q low selects the second-order loop, M4Q high the fourth-order cascade.
.subckt guarel INP INN VREFP VREFN IREF CLK PD PD1 PD2 M4Q RST DITH DOUT
+ VDDA VDDD VSS

* -- bias and references ------------------------------------------------------
XBIAS IREF PD VBP VBPC VBNC VBNS VBN VCMO VCMI VDDA VSS bias

* -- clock phases -------------------------------------------------------------
XPHASES CLK PD P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B VDDD VSS
+ phases

* -- loop filter ---------------------------------------------------------------
XLOOP INP INN VREFP VREFN OUTP OUTN OUTP2 OUTN2 DIN DIN DOUT DCK1 CLK P2B_2
+ VCMO VCMI VBP VBPC VBNC VBNS VBN
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST PD PD2 VDDA VDDD VSS
+ cascade

* -- quantizers --------------------------------------------------------------------
* Comparator 1 evaluates as phi1 ends, while CF1 still holds the new state.
* Comparator 2 evaluates as phi2 ends, on resonator 2. The idle one is
* powered down, so both take the dither.
XCMP1 OUTP  OUTN  P1B   PD1 DEC1P DEC1N DITHB DITH VDDA VSS comparator
XCMP2 OUTP2 OUTN2 P2B_2 PD2 DEC2P DEC2N DITHB DITH VDDA VSS comparator

* -- mode select ---------------------------------------------------------------
* The decision is chosen in logic, so no switch loads the comparator inputs.
* Resonator 1's register takes the phi2 edge in the fourth-order mode,
* because comparator 2 decides only as phi2 ends.
XDSEL  DIN  DEC1P DEC2P M4Q VDDD VSS sg13g2_mux2_1
XCKSEL DCK1 P1    P2    M4Q VDDD VSS sg13g2_mux2_1

* -- dither ---------------------------------------------------------------------
* DITH high raises the trip point, DITH low lowers it. The inverter runs
* from VDDD, which sits at the VDDA level at every corner; a lower VDDD
* would leave the off dither devices partly on.
XDITB DITHB DITH VDDD VSS sg13g2_inv_1

* -- estimated wire load ---------------------------------------------------------
CWDEC1P DEC1P VSS 5f
CWDEC1N DEC1N VSS 5f
CWDEC2P DEC2P VSS 5f
CWDEC2N DEC2N VSS 5f
CWDIN   DIN   VSS 10f
.ends guarel

* ============================================================================
* Both resonators as the fourth-order mode links them, with resonator 2's
* phase generator. The step bench drives DIN1 and DIN2 apart.
* ============================================================================
.subckt cascade INP INN VREFP VREFN OUTP OUTN OUTP2 OUTN2 DIN1 DIN2 DOUT DCK1
+ CLK P2B_2 VCMO VCMI VBP VBPC VBNC VBNS VBN
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST PD PD2 VDDA VDDD VSS

* -- resonator 2's phases ---------------------------------------------------------
* Its own generator on PD2 holds every phase low and every bar high in the
* second-order mode. Gating the lines of the first one would need drivers
* for the 28u/56u read switches and would delay resonator 2's sampling edge
* behind resonator 1's; this copy keeps the edges and the early-phase leads
* of the first. PD2 falls with PD in the fourth-order mode, so both
* generators start on path A.
XPHASES2 CLK PD2 P1_2 P1B_2 P2_2 P2B_2 P1E_2 P2E_2 A1_2 A1B_2 A2_2 A2B_2
+ B1_2 B1B_2 B2_2 B2B_2 VDDD VSS phases

* -- OTA2's bias lines -----------------------------------------------------------
* The bias block powers down only with PD, so OTA2 has its own gates: VBP2
* and VBN2 leave the shared lines through tgates and are clamped to VDDA and
* VSS, as the bias block clamps its own, which turns off every source and
* sink of OTA2. The inverter runs from VDDA so that the pmos clamp turns off
* fully. The other lines only bias gates that then carry no current.
XMPD2P PD2B PD2  VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMPD2N PD2B PD2  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
* about 4 pF of pmos gates on VBP2, so a wide switch keeps its wake-up short
XSVBP  VBP  VBP2 PD2B PD2 VDDA VSS tgate wn=8u wp=16u
XSVBN  VBN  VBN2 PD2B PD2 VDDA VSS tgate wn=2u wp=4u
XMCLP2 VBP2 PD2B VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMCLN2 VBN2 PD2  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* -- resonators ------------------------------------------------------------------
XRES1 INP INN VREFP VREFN OUTP OUTN DIN1 DOUT DCK1 VCMO VCMI
+ VBP VBPC VBNC VBNS VBN
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST PD VDDA VDDD VSS
+ resonator ci_w={ci1_w} cf_w={cf1_w} dac_w={dac1_w}

* Resonator 2 runs with phi1 and phi2 swapped: it samples OUTP/OUTN while
* resonator 1 integrates and integrates in phi2. Its path-A pair is read in
* A2 and written in B1, its path-B pair read in B2 and written in A1.
XRES2 OUTP OUTN VREFP VREFN OUTP2 OUTN2 DIN2 DOUT2 P2_2 VCMO VCMI
+ VBP2 VBPC VBNC VBNS VBN2
+ P2_2 P2B_2 P1_2 P1B_2 P2E_2 P1E_2 A2_2 A2B_2 B1_2 B1B_2 B2_2 B2B_2
+ A1_2 A1B_2 RST PD2 VDDA VDDD VSS
+ resonator ci_w={ci2_w} cf_w={cf2_w} dac_w={dac2_w}

* -- estimated wire load ---------------------------------------------------------
CWDOUT2 DOUT2 VSS 2f
* resonator 2's input runs beside the OUTP/OUTN pair
CWLINKP OUTP  VSS 10f
CWLINKN OUTN  VSS 10f
.ends cascade
