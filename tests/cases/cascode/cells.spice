* cells of a cascode-loop run, cut down to the nets that the split reads
.subckt ota INP INN OUTP OUTN VBNC VDDA VSS
X0 VDDA VBP atp VDDA sg13_lv_pmos w=0.00016 l=0.5u ng=16
X9 ncgp foldp atp VDDA sg13_lv_pmos w=4e-06 l=0.5u ng=1
X29 OUTP ncgp foldp VSS sg13_lv_nmos w=4e-05 l=0.5u ng=4
X42 foldn ncgn OUTN VSS sg13_lv_nmos w=4e-05 l=0.5u ng=4
X45 ncgp amp VSS VSS sg13_lv_nmos w=2e-06 l=1u ng=1
X225 atn foldn ncgn VDDA sg13_lv_pmos w=4e-06 l=0.5u ng=1
X254 VSS amn ncgn VSS sg13_lv_nmos w=2e-06 l=1u ng=1
X300 ncgp PD VSS VSS sg13_lv_nmos w=5e-07 l=0.13u ng=1
Cw8 INN ncgp 9.5e-17
.ends ota
.subckt other A B VSS
X1 A ncgp foldp VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends other
