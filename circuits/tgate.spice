* ============================================================================
* tgate.spice  CMOS transmission gate
* ============================================================================

.subckt tgate A B EN ENB VDDA VSS wn=2u wp=4u
* pmos twice as wide to even out the mid-rail resistance
XMN A EN  B VSS  sg13_lv_nmos w={wn} l=0.13u ng=1
XMP A ENB B VDDA sg13_lv_pmos w={wp} l=0.13u ng=1
.ends tgate
