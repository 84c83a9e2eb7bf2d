* ============================================================================
* guarel.spice  Guarel modulator macro, analog top level
* ============================================================================

* The wake-up sequencer (rtl/sequencer.sv) drives PD, RST and DITH and makes
* VALID beside this netlist; the benches co-simulate it.
.subckt guarel INP INN VREFP VREFN IREF CLK PD RST DITH DOUT VDDA VDDD VSS

* -- bias and references ------------------------------------------------------
XBIAS IREF PD VBP VBPC VBNC VBNS VBN VCMO VCMI VDDA VSS bias

* -- clock phases -------------------------------------------------------------
XPHASES CLK PD P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B VDDD VSS
+ phases

* -- loop filter ---------------------------------------------------------------
XRES INP INN VREFP VREFN OUTP OUTN DECP DOUT VCMO VCMI VBP VBPC VBNC VBNS VBN
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST PD VDDA VDDD VSS
+ resonator

* -- quantizer -------------------------------------------------------------------
* evaluates as phi1 ends, while CF still holds the new state
XCMP OUTP OUTN P1B PD DECP DECN DITHB DITH VDDA VSS comparator

* -- dither ---------------------------------------------------------------------
* DITH high raises the trip point, DITH low lowers it. The inverter runs
* from VDDD, which sits at the VDDA level at every corner; a lower VDDD
* would leave the off dither devices partly on.
XDITB DITHB DITH VDDD VSS sg13g2_inv_1

* -- estimated wire load ---------------------------------------------------------
CWDECP DECP VSS 5f
CWDECN DECN VSS 5f
.ends guarel
