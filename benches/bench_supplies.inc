* ============================================================================
* bench_supplies.inc  supplies, references and bias current of the benches
* ============================================================================

* -- supplies --------------------------------------------------------------------
VDDA  vdda_src 0 {vdd}
RDDA  vdda_src VDDA 0.5
VDDD  vddd_src 0 {vddd}
RDDD  vddd_src VDDD 0.5
VBENCH vbench 0 {vddd}

* -- references ------------------------------------------------------------------
VRFP  refp_src 0 {vdd/2 + 0.3}
VRFN  refn_src 0 {vdd/2 - 0.3}
RRFP  refp_src VREFP 50
RRFN  refn_src VREFN 50
CRFP  VREFP 0 100p
CRFN  VREFN 0 100p

* -- bias current ----------------------------------------------------------------
* the reference current comes from a pmos mirror on the bench supply, so it
* collapses once power-down clamps the pin to the rail
IREFB iref_diode 0 10u
XMRF1 iref_diode iref_diode vbench vbench sg13_lv_pmos w=4u l=1u ng=1
XMRF2 IREF       iref_diode vbench vbench sg13_lv_pmos w=4u l=1u ng=1
