* ============================================================================
* tf_done.spice  completion gate that fires SA2
* ============================================================================
.subckt tf_done A B CK Y VDD VSS

* clock inverse
XMP1  ckn  CK   VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XMN1  ckn  CK   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* Y = not(A and B or ckn), one stage on the critical path
XMP2  n1   A    VDD  VDD  sg13_lv_pmos w=3.0u l=0.13u   $ wide pull-up fires Y while the falling output is still near 0.6 V
XMP3  n1   B    VDD  VDD  sg13_lv_pmos w=3.0u l=0.13u   $ same load on A and B keeps SA1 balanced
XMP4  Y    ckn  n1   VDD  sg13_lv_pmos w=4.0u l=0.13u
XMN2  Y    A    n2   VSS  sg13_lv_nmos w=1.0u l=0.13u
XMN3  n2   B    VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u
XMN4  Y    ckn  VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u

.ends tf_done
