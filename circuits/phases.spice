* ============================================================================
* phases.spice  Non-overlapping four-phase clock generator
* ============================================================================

.subckt phases CLK PD P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B
+ VDDD VSS

* -- clock inverter ---------------------------------------------------------
XCKP  CKB  CLK  VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1
XCKN  CKB  CLK  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* -- non-overlap latch ------------------------------------------------------
* E1 and E2 start a phase only after the other main phase has fallen, as
* seen through an RC of poly and MIM. The RC is there because it spreads
* less over process, supply and temperature than gate delay, which alone
* spread the gap 2.5 to 1 between ss_cold and ff_cold.
XRF1  P1   F1   VSS  rppd     w=0.5u l=15u
XCF1  F1   VSS       cap_cmim w=5u   l=5u
XRF2  P2   F2   VSS  rppd     w=0.5u l=15u
XCF2  F2   VSS       cap_cmim w=5u   l=5u

* minimum NORs, as their own delay adds to the gap
XE1P1 E1S1 CKB  VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1
XE1P2 E1S2 F2   E1S1 VDDD sg13_lv_pmos w=1u   l=0.13u ng=1
XE1P3 E1   PD   E1S2 VDDD sg13_lv_pmos w=1u   l=0.13u ng=1
XE1N1 E1   CKB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XE1N2 E1   F2   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XE1N3 E1   PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

XE2P1 E2S1 CLK  VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1
XE2P2 E2S2 F1   E2S1 VDDD sg13_lv_pmos w=1u   l=0.13u ng=1
XE2P3 E2   PD   E2S2 VDDD sg13_lv_pmos w=1u   l=0.13u ng=1
XE2N1 E2   CLK  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XE2N2 E2   F1   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XE2N3 E2   PD   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* -- early phases -----------------------------------------------------------
* weak first stage holds P1E back to rise with P1, not before it
XF1P  E1B  E1   VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XF1N  E1B  E1   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XG1P  P1E  E1B  VDDD VDDD sg13_lv_pmos w=2u   l=0.13u ng=1
XG1N  P1E  E1B  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

XF2P  E2B  E2   VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XF2N  E2B  E2   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XG2P  P2E  E2B  VDDD VDDD sg13_lv_pmos w=2u   l=0.13u ng=1
XG2N  P2E  E2B  VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* -- main phases ------------------------------------------------------------
* Long pull-down delays only the falling edge of P1 behind P1E, by 0.45 ns
* at tt.
XD1P  D1   E1B  VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1
XD1N  D1   E1B  VSS  VSS  sg13_lv_nmos w=0.3u l=1.4u  ng=1
* M1B drives P1 and both path gates of phi1
XM1P1 M1S  E1   VDDD VDDD sg13_lv_pmos w=4u   l=0.13u ng=1
XM1P2 M1B  D1   M1S  VDDD sg13_lv_pmos w=4u   l=0.13u ng=1
XM1N1 M1B  E1   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM1N2 M1B  D1   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
* 120 fF on each of P1 and P1B within 0.25 ns edges; P1B trails P1 by 0.12 ns
XH1P  P1   M1B  VDDD VDDD sg13_lv_pmos w=6u   l=0.13u ng=1
XH1N  P1   M1B  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XK1P  P1B  P1   VDDD VDDD sg13_lv_pmos w=8u   l=0.13u ng=2
XK1N  P1B  P1   VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1

XD2P  D2   E2B  VDDD VDDD sg13_lv_pmos w=1u   l=0.13u ng=1
XD2N  D2   E2B  VSS  VSS  sg13_lv_nmos w=0.3u l=1.4u  ng=1
XM2P1 M2S  E2   VDDD VDDD sg13_lv_pmos w=4u   l=0.13u ng=1
XM2P2 M2B  D2   M2S  VDDD sg13_lv_pmos w=4u   l=0.13u ng=1
XM2N1 M2B  E2   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XM2N2 M2B  D2   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XH2P  P2   M2B  VDDD VDDD sg13_lv_pmos w=6u   l=0.13u ng=1
XH2N  P2   M2B  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XK2P  P2B  P2   VDDD VDDD sg13_lv_pmos w=8u   l=0.13u ng=2
XK2N  P2B  P2   VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=1

* -- path select ------------------------------------------------------------
* A divide-by-two from two half latches. X1 selects the path of phi1 and can
* change only during phi2, X2 selects the path of phi2 and can change only
* during phi1, so neither moves while its gates below are open and no edge
* has to fit inside a gap. X1 and X2 are dynamic between their phases.
XS1P  X1N  X1   VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XS1N  X1N  X1   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XS2P  X2N  X2   VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XS2N  X2N  X2   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1N  X1N  P1   X2   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1P  X1N  P1B  X2   VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XC2P1 C2S  X2N  VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XC2P2 X1   P2B  C2S  VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XC2N2 X1   P2   C2T  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XC2N1 C2T  X2N  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
* power-down clears both so that the first period is path A
XR1   X1   PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XR2   X2   PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* -- path phases ------------------------------------------------------------
* A2 and B2 drive about 80 fF plus their complement's inverter. A1 and B1
* drive the wide read switches of the storage pairs, 130 fF and 170 fF on
* the complement, so their gates are twice as wide.
XA1P1 A1S  X1   VDDD VDDD sg13_lv_pmos w=12u  l=0.13u ng=1
XA1P2 A1   M1B  A1S  VDDD sg13_lv_pmos w=12u  l=0.13u ng=1
XA1N1 A1   X1   VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XA1N2 A1   M1B  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XA1BP A1B  A1   VDDD VDDD sg13_lv_pmos w=6u   l=0.13u ng=1
XA1BN A1B  A1   VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1

XB1P1 B1S  X1N  VDDD VDDD sg13_lv_pmos w=12u  l=0.13u ng=1
XB1P2 B1   M1B  B1S  VDDD sg13_lv_pmos w=12u  l=0.13u ng=1
XB1N1 B1   X1N  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XB1N2 B1   M1B  VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1
XB1BP B1B  B1   VDDD VDDD sg13_lv_pmos w=6u   l=0.13u ng=1
XB1BN B1B  B1   VSS  VSS  sg13_lv_nmos w=3u   l=0.13u ng=1

XA2P1 A2S  X2N  VDDD VDDD sg13_lv_pmos w=6u   l=0.13u ng=1
XA2P2 A2   M2B  A2S  VDDD sg13_lv_pmos w=6u   l=0.13u ng=1
XA2N1 A2   X2N  VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XA2N2 A2   M2B  VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XA2BP A2B  A2   VDDD VDDD sg13_lv_pmos w=3u   l=0.13u ng=1
XA2BN A2B  A2   VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1

XB2P1 B2S  X2   VDDD VDDD sg13_lv_pmos w=6u   l=0.13u ng=1
XB2P2 B2   M2B  B2S  VDDD sg13_lv_pmos w=6u   l=0.13u ng=1
XB2N1 B2   X2   VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XB2N2 B2   M2B  VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
XB2BP B2B  B2   VDDD VDDD sg13_lv_pmos w=3u   l=0.13u ng=1
XB2BN B2B  B2   VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends phases
