* ============================================================================
* resonator.spice  RAM-type pseudo-2-path switched-capacitor resonator
* ============================================================================

.subckt resonator INP INN VREFP VREFN OUTP OUTN DIN DOUT VCMO VCMI
+ VBP VBPC VBNC VBNS VBN P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B
+ RST PD VDDA VDDD VSS

* -- amplifier ---------------------------------------------------------------
* OUTP rises with the ota's INP pin, so SUMN goes there and CF closes
* the loop from OUTP back to SUMP
XOTA SUMN SUMP OUTP OUTN VCMO VBP VBPC VBNC VBNS VBN P1 P1B P2 P2B PD VDDA VSS
+ ota

* -- capacitors and switches around it ---------------------------------------
XNET INP INN VREFP VREFN SUMP SUMN OUTP OUTN DIN DOUT VCMO VCMI
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST VDDA VDDD VSS
+ resonator_network
.ends resonator

* The loop bench loads the OTA with this same network.
.subckt resonator_network INP INN VREFP VREFN SUMP SUMN OUTP OUTN DIN DOUT
+ VCMO VCMI P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST
+ VDDA VDDD VSS

* -- input branch ------------------------------------------------------------
* Ci = 2 units of 50 fF, sampled in phi2 and shorted P to N in phi1
XINP INP DRVP P2 P2B VDDA VSS tgate wn=2u wp=4u
XINN INN DRVN P2 P2B VDDA VSS tgate wn=2u wp=4u
XINS DRVP DRVN P1 P1B VDDA VSS tgate wn=4u wp=8u
XCIP1 CISP DRVP cap_cmim w=5.8u l=5.8u
XCIP2 CISP DRVP cap_cmim w=5.8u l=5.8u
XCIN1 CISN DRVN cap_cmim w=5.8u l=5.8u
XCIN2 CISN DRVN cap_cmim w=5.8u l=5.8u
XIGP CISP P1E SUMP VSS sg13_lv_nmos w=4u l=0.13u ng=1
XIGN CISN P1E SUMN VSS sg13_lv_nmos w=4u l=0.13u ng=1
XICP CISP P2E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
XICN CISN P2E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1

* -- feedback DAC ------------------------------------------------------------
XDAC DIN P1 P1B P2 P2B P1E P2E RST VREFP VREFN VCMI SUMP SUMN DOUT
+ VDDA VDDD VSS dac

* -- integrating capacitor CF --------------------------------------------------
* 5 units; its output plate swings with the OTA, so the tgates are wide
* enough to keep their pole above the loop crossover. At ss_cold a mid-rail
* tgate is ten times weaker than at tt, and 14u/28u was the size that
* settled there.
XCFP1 SUMP CFOP cap_cmim w=5.8u l=5.8u
XCFP2 SUMP CFOP cap_cmim w=5.8u l=5.8u
XCFP3 SUMP CFOP cap_cmim w=5.8u l=5.8u
XCFP4 SUMP CFOP cap_cmim w=5.8u l=5.8u
XCFP5 SUMP CFOP cap_cmim w=5.8u l=5.8u
XCFN1 SUMN CFON cap_cmim w=5.8u l=5.8u
XCFN2 SUMN CFON cap_cmim w=5.8u l=5.8u
XCFN3 SUMN CFON cap_cmim w=5.8u l=5.8u
XCFN4 SUMN CFON cap_cmim w=5.8u l=5.8u
XCFN5 SUMN CFON cap_cmim w=5.8u l=5.8u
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
* each path keeps its state on its own pair (5 units each): written straight
* in phi2 as the feedback capacitor, read crosswise in phi1 as an input.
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
* path A
XSAP1 SAPS SAPO cap_cmim w=5.8u l=5.8u
XSAP2 SAPS SAPO cap_cmim w=5.8u l=5.8u
XSAP3 SAPS SAPO cap_cmim w=5.8u l=5.8u
XSAP4 SAPS SAPO cap_cmim w=5.8u l=5.8u
XSAP5 SAPS SAPO cap_cmim w=5.8u l=5.8u
XWAPG SAPS A2  SAPW VSS sg13_lv_nmos w=8u l=0.13u ng=1
XWAPE SAPW P2E SUMP  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRAPG SAPS A1  SAPR VSS sg13_lv_nmos w=8u l=0.13u ng=1
XRAPE SAPR P1E SUMN  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XWAPO SAPO OUTP A2 A2B VDDA VSS tgate wn=14u wp=28u
XRAPO SAPO VCMO A1 A1B VDDA VSS tgate wn=28u wp=56u
XSAN1 SANS SANO cap_cmim w=5.8u l=5.8u
XSAN2 SANS SANO cap_cmim w=5.8u l=5.8u
XSAN3 SANS SANO cap_cmim w=5.8u l=5.8u
XSAN4 SANS SANO cap_cmim w=5.8u l=5.8u
XSAN5 SANS SANO cap_cmim w=5.8u l=5.8u
XWANG SANS A2  SANW VSS sg13_lv_nmos w=8u l=0.13u ng=1
XWANE SANW P2E SUMN  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRANG SANS A1  SANR VSS sg13_lv_nmos w=8u l=0.13u ng=1
XRANE SANR P1E SUMP  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XWANO SANO OUTN A2 A2B VDDA VSS tgate wn=14u wp=28u
XRANO SANO VCMO A1 A1B VDDA VSS tgate wn=28u wp=56u
* path B
XSBP1 SBPS SBPO cap_cmim w=5.8u l=5.8u
XSBP2 SBPS SBPO cap_cmim w=5.8u l=5.8u
XSBP3 SBPS SBPO cap_cmim w=5.8u l=5.8u
XSBP4 SBPS SBPO cap_cmim w=5.8u l=5.8u
XSBP5 SBPS SBPO cap_cmim w=5.8u l=5.8u
XWBPG SBPS B2  SBPW VSS sg13_lv_nmos w=8u l=0.13u ng=1
XWBPE SBPW P2E SUMP  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRBPG SBPS B1  SBPR VSS sg13_lv_nmos w=8u l=0.13u ng=1
XRBPE SBPR P1E SUMN  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XWBPO SBPO OUTP B2 B2B VDDA VSS tgate wn=14u wp=28u
XRBPO SBPO VCMO B1 B1B VDDA VSS tgate wn=28u wp=56u
XSBN1 SBNS SBNO cap_cmim w=5.8u l=5.8u
XSBN2 SBNS SBNO cap_cmim w=5.8u l=5.8u
XSBN3 SBNS SBNO cap_cmim w=5.8u l=5.8u
XSBN4 SBNS SBNO cap_cmim w=5.8u l=5.8u
XSBN5 SBNS SBNO cap_cmim w=5.8u l=5.8u
XWBNG SBNS B2  SBNW VSS sg13_lv_nmos w=8u l=0.13u ng=1
XWBNE SBNW P2E SUMN  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XRBNG SBNS B1  SBNR VSS sg13_lv_nmos w=8u l=0.13u ng=1
XRBNE SBNR P1E SUMP  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XWBNO SBNO OUTN B2 B2B VDDA VSS tgate wn=14u wp=28u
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
* nwell of the CF output switches to the substrate, outside the device model
CWNWP OUTP VSS 30f
CWNWN OUTN VSS 30f
CWDRVP DRVP VSS 5f
CWDRVN DRVN VSS 5f
CWCISP CISP VSS 3f
CWCISN CISN VSS 3f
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
