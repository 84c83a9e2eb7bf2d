* ============================================================================
* resonator.spice  RAM-type pseudo-2-path switched-capacitor resonator
* ============================================================================

* ============================================================================
* unit sizes of both resonators
* ============================================================================
* cap_cmim is 1.5 fF/um2 plus 40 aF/um of edge, so a square unit of side
* w holds 1.5 w^2 + 0.16 w fF. The second resonator's units are solved for
* the ratios to its 5.8u input unit (51.39 fF), edge included, because the
* coefficients depend on ratios alone.
* ci1_w   first input unit, Ci1 = 2 units = 103 fF, set by kT/C noise
* cf1_w   same unit as Ci1, CF1 = 6 units, so k1 = Ci1/CF1 = 1/3 exactly
* dac1_w  same unit as Ci1, the DAC1 step equals the Ci1 full-scale charge
* ci2_w   second input unit, Ci2 = 2 units = 103 fF, as Ci1
* cf2_w   34.24 fF unit, CF2 = 6 units = 205 fF, so k2 = Ci2/CF2 = 1/2
* dac2_w  17.12 fF unit, DAC2 = 2 units = 34.2 fF = k1 Ci2
.param ci1_w  = 5.8u
.param cf1_w  = 5.8u
.param dac1_w = 5.8u
.param ci2_w  = 5.8u
.param cf2_w  = 4.725u
.param dac2_w = 3.325u

.subckt resonator INP INN VREFP VREFN OUTP OUTN DIN DOUT DCK VCMO VCMI
+ VBP VBPC VBNC VBNS VBN P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B
+ RST PD VDDA VDDD VSS ci_w=5.8u cf_w=5.8u dac_w=5.8u

* -- amplifier ---------------------------------------------------------------
* OUTP rises with the ota's INP pin, so SUMN goes there and CF closes
* the loop from OUTP back to SUMP
XOTA SUMN SUMP OUTP OUTN VCMO VBP VBPC VBNC VBNS VBN P1 P1B P2 P2B PD VDDA VSS
+ ota

* -- capacitors and switches around it ---------------------------------------
XNET INP INN VREFP VREFN SUMP SUMN OUTP OUTN DIN DOUT DCK VCMO VCMI
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST VDDA VDDD VSS
+ resonator_network ci_w={ci_w} cf_w={cf_w} dac_w={dac_w}
.ends resonator

* The loop bench loads the OTA with this same network.
.subckt resonator_network INP INN VREFP VREFN SUMP SUMN OUTP OUTN DIN DOUT
+ DCK VCMO VCMI P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST
+ VDDA VDDD VSS ci_w=5.8u cf_w=5.8u dac_w=5.8u

* -- input branch ------------------------------------------------------------
XIN INP INN SUMP SUMN VCMI P1 P1B P2 P2B P1E P2E VDDA VSS resonator_input
+ ci_w={ci_w}

* -- feedback DAC ------------------------------------------------------------
XDAC DIN DCK P1 P1B P2 P2B P1E P2E RST VREFP VREFN VCMI SUMP SUMN DOUT
+ VDDA VDDD VSS dac w={dac_w}

* -- integrating capacitor CF --------------------------------------------------
* 6 units: k = Ci/CF = 1/3 at equal units, which keeps the first
* resonator's state of the fourth-order mode (2.2 k VFS at -6 dBFS) inside
* the OTA swing at ss_hot. Its output plate swings with the OTA, so the
* tgates are wide enough to keep their pole above the loop crossover. At
* ss_cold a mid-rail tgate is ten times weaker than at tt, and 14u/28u was
* the size that settled there.
XCFP1 SUMP CFOP cap_cmim w={cf_w} l={cf_w}
XCFP2 SUMP CFOP cap_cmim w={cf_w} l={cf_w}
XCFP3 SUMP CFOP cap_cmim w={cf_w} l={cf_w}
XCFP4 SUMP CFOP cap_cmim w={cf_w} l={cf_w}
XCFP5 SUMP CFOP cap_cmim w={cf_w} l={cf_w}
XCFP6 SUMP CFOP cap_cmim w={cf_w} l={cf_w}
XCFN1 SUMN CFON cap_cmim w={cf_w} l={cf_w}
XCFN2 SUMN CFON cap_cmim w={cf_w} l={cf_w}
XCFN3 SUMN CFON cap_cmim w={cf_w} l={cf_w}
XCFN4 SUMN CFON cap_cmim w={cf_w} l={cf_w}
XCFN5 SUMN CFON cap_cmim w={cf_w} l={cf_w}
XCFN6 SUMN CFON cap_cmim w={cf_w} l={cf_w}
* The output switches' pmos sit in their own nwell on the output (the
* tgate's well port): with the well on VDDA, an output near 0.7 V at ss_cold
* left the pmos in weak inversion (the nmos is off there), and the CF plate
* trailed the output with a 2.7 ns tail. CFOP is either on the output or on
* VCMO, so the well never forward-biases a junction by more than about 0.2 V.
XCFOP CFOP OUTP P1 P1B OUTP VSS tgate wn=14u wp=28u
XCFON CFON OUTN P1 P1B OUTN VSS tgate wn=14u wp=28u
XCFCP CFOP VCMO P2 P2B VDDA VSS tgate wn=14u wp=28u
XCFCN CFON VCMO P2 P2B VDDA VSS tgate wn=14u wp=28u

* -- storage pairs -------------------------------------------------------------
* each path keeps its state on its own pair (6 units each, as CF): written
* straight in phi2 as the feedback capacitor, read crosswise in phi1 as an
* input.
* The summing-node side opens first, through a series switch on the early
* phase: a plate at the output swing injects charge that depends on the
* state, and the pair must be floating before it does.
* The early (summing-node) series devices are 4u against 8u on the phase
* side. Their channel charge is released while the OTA loses its last
* feedback path, and part of it crosses with the state: at 8u the round
* trip lost 1.2% at ss_cold, at 4u 0.54%.
* The read switches return the output plate to VCMO, mid-rail, where a
* tgate is weakest. At 14u/28u they left a 2.9 ns tail on the integrating
* phase at ss_cold, so they are twice the size of the write switches.
* The write switches' pmos sit in the output's well, as the CF output
* switches do. With the well on VDDA the plate trailed an output near 0.7 V
* at ss_cold, and phi2 settled in 21.8 ns with 6-unit pairs (12.6 ns in the
* output's well). A held plate away from the output can forward-bias that
* junction, but it moves only the output plate, which the read switch
* returns to VCMO; the summing-side plate keeps the state.
* path A
XSAP1 SAPS SAPO cap_cmim w={cf_w} l={cf_w}
XSAP2 SAPS SAPO cap_cmim w={cf_w} l={cf_w}
XSAP3 SAPS SAPO cap_cmim w={cf_w} l={cf_w}
XSAP4 SAPS SAPO cap_cmim w={cf_w} l={cf_w}
XSAP5 SAPS SAPO cap_cmim w={cf_w} l={cf_w}
XSAP6 SAPS SAPO cap_cmim w={cf_w} l={cf_w}
XWAPG SAPS A2  SAPW VSS sg13_lv_nmos w=8u l=0.13u ng=1
XWAPE SAPW P2E SUMP  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRAPG SAPS A1  SAPR VSS sg13_lv_nmos w=8u l=0.13u ng=1
XRAPE SAPR P1E SUMN  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XWAPO SAPO OUTP A2 A2B OUTP VSS tgate wn=14u wp=28u
XRAPO SAPO VCMO A1 A1B VDDA VSS tgate wn=28u wp=56u
XSAN1 SANS SANO cap_cmim w={cf_w} l={cf_w}
XSAN2 SANS SANO cap_cmim w={cf_w} l={cf_w}
XSAN3 SANS SANO cap_cmim w={cf_w} l={cf_w}
XSAN4 SANS SANO cap_cmim w={cf_w} l={cf_w}
XSAN5 SANS SANO cap_cmim w={cf_w} l={cf_w}
XSAN6 SANS SANO cap_cmim w={cf_w} l={cf_w}
XWANG SANS A2  SANW VSS sg13_lv_nmos w=8u l=0.13u ng=1
XWANE SANW P2E SUMN  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRANG SANS A1  SANR VSS sg13_lv_nmos w=8u l=0.13u ng=1
XRANE SANR P1E SUMP  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XWANO SANO OUTN A2 A2B OUTN VSS tgate wn=14u wp=28u
XRANO SANO VCMO A1 A1B VDDA VSS tgate wn=28u wp=56u
* path B
XSBP1 SBPS SBPO cap_cmim w={cf_w} l={cf_w}
XSBP2 SBPS SBPO cap_cmim w={cf_w} l={cf_w}
XSBP3 SBPS SBPO cap_cmim w={cf_w} l={cf_w}
XSBP4 SBPS SBPO cap_cmim w={cf_w} l={cf_w}
XSBP5 SBPS SBPO cap_cmim w={cf_w} l={cf_w}
XSBP6 SBPS SBPO cap_cmim w={cf_w} l={cf_w}
XWBPG SBPS B2  SBPW VSS sg13_lv_nmos w=8u l=0.13u ng=1
XWBPE SBPW P2E SUMP  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRBPG SBPS B1  SBPR VSS sg13_lv_nmos w=8u l=0.13u ng=1
XRBPE SBPR P1E SUMN  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XWBPO SBPO OUTP B2 B2B OUTP VSS tgate wn=14u wp=28u
XRBPO SBPO VCMO B1 B1B VDDA VSS tgate wn=28u wp=56u
XSBN1 SBNS SBNO cap_cmim w={cf_w} l={cf_w}
XSBN2 SBNS SBNO cap_cmim w={cf_w} l={cf_w}
XSBN3 SBNS SBNO cap_cmim w={cf_w} l={cf_w}
XSBN4 SBNS SBNO cap_cmim w={cf_w} l={cf_w}
XSBN5 SBNS SBNO cap_cmim w={cf_w} l={cf_w}
XSBN6 SBNS SBNO cap_cmim w={cf_w} l={cf_w}
XWBNG SBNS B2  SBNW VSS sg13_lv_nmos w=8u l=0.13u ng=1
XWBNE SBNW P2E SUMN  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRBNG SBNS B1  SBNR VSS sg13_lv_nmos w=8u l=0.13u ng=1
XRBNE SBNR P1E SUMP  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XWBNO SBNO OUTN B2 B2B OUTN VSS tgate wn=14u wp=28u
XRBNO SBNO VCMO B1 B1B VDDA VSS tgate wn=28u wp=56u

* -- reset -----------------------------------------------------------------
* RST shorts the outputs to each other and the summing nodes to VCMI, so
* every phase writes zero into CF and both storage pairs; the output is
* never tied to the input because VCMI and VCMO differ
XRSTB RSTB RST VDDD VSS sg13g2_inv_1
XRSO  OUTP OUTN RST RSTB VDDA VSS tgate wn=4u wp=8u
XRSP  SUMP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRSN  SUMN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1

* -- estimated wire load ------------------------------------------------------
CWSUMP SUMP VSS 20f
CWSUMN SUMN VSS 20f
CWOUTP OUTP VSS 30f
CWOUTN OUTN VSS 30f
* nwell of the CF output and both write switches, one well an output, to
* the substrate, outside the device model
CWNWP OUTP VSS 70f
CWNWN OUTN VSS 70f
CWCFOP CFOP VSS 8f
CWCFON CFON VSS 8f
CWSAPS SAPS VSS 5f
CWSAPO SAPO VSS 8f
CWSANS SANS VSS 5f
CWSANO SANO VSS 8f
CWSBPS SBPS VSS 5f
CWSBPO SBPO VSS 8f
CWSBNS SBNS VSS 5f
CWSBNO SBNO VSS 8f
.ends resonator_network

* The second resonator's input branch loads the first one's outputs, and
* the benches place the same subcircuit there.
.subckt resonator_input INP INN SUMP SUMN VCMI P1 P1B P2 P2B P1E P2E
+ VDDA VSS ci_w=5.8u

* -- sampling ------------------------------------------------------------------
* Ci = 2 units, sampled in phi2 and shorted P to N in phi1
XINP INP DRVP P2 P2B VDDA VSS tgate wn=2u wp=4u
XINN INN DRVN P2 P2B VDDA VSS tgate wn=2u wp=4u
XINS DRVP DRVN P1 P1B VDDA VSS tgate wn=4u wp=8u
XCIP1 CISP DRVP cap_cmim w={ci_w} l={ci_w}
XCIP2 CISP DRVP cap_cmim w={ci_w} l={ci_w}
XCIN1 CISN DRVN cap_cmim w={ci_w} l={ci_w}
XCIN2 CISN DRVN cap_cmim w={ci_w} l={ci_w}

* -- virtual-ground side ------------------------------------------------------
XIGP CISP P1E SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XIGN CISN P1E SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1
XICP CISP P2E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
XICN CISN P2E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1

* -- estimated wire load ------------------------------------------------------
CWDRVP DRVP VSS 5f
CWDRVN DRVN VSS 5f
CWCISP CISP VSS 3f
CWCISN CISN VSS 3f
.ends resonator_input
