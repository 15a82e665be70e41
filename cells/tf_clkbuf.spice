* ============================================================================
* tf_clkbuf.spice  slice clock buffer for SA1 and its precharge
* ============================================================================
.subckt tf_clkbuf CK CK1 VDD VSS

XMP1  ckn  CK   VDD  VDD  sg13_lv_pmos w=4u l=0.13u
XMN1  ckn  CK   VSS  VSS  sg13_lv_nmos w=2u l=0.13u
XMP2  CK1  ckn  VDD  VDD  sg13_lv_pmos w=8u l=0.13u   $ drives the tail, four precharge gates and tf_done
XMN2  CK1  ckn  VSS  VSS  sg13_lv_nmos w=4u l=0.13u

.ends tf_clkbuf
