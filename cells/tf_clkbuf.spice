* ============================================================================
* tf_clkbuf.spice  slice clock buffer for sampling and precharge
* ============================================================================
.subckt tf_clkbuf CK CKS CK1 VDD VSS

* input stage
XMP1  ckn  CK   VDD  VDD  sg13_lv_pmos w=4.0u l=0.13u
XMN1  ckn  CK   VSS  VSS  sg13_lv_nmos w=2.0u l=0.13u

* precharge clock
XMP2  CK1  ckn  VDD  VDD  sg13_lv_pmos w=6.0u l=0.13u   $ drives four 2 um precharge gates and tf_done
XMN2  CK1  ckn  VSS  VSS  sg13_lv_nmos w=3.0u l=0.13u

* inverted late copy of CK1
XMP5  d1   CK1  VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u   $ three light stages hold the switches open through the reset
XMN5  d1   CK1  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMP6  d2   d1   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
XMN6  d2   d1   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMP7  ckln d2   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
XMN7  ckln d2   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* CKS = nand(ckn, ckln): rises with CK1, falls after the late copy
XMP8  CKS  ckn  VDD  VDD  sg13_lv_pmos w=6.0u l=0.13u   $ stronger than the CK1 stage, so the switches open first
XMP9  CKS  ckln VDD  VDD  sg13_lv_pmos w=2.0u l=0.13u
XMN8  CKS  ckn  n1   VSS  sg13_lv_nmos w=4.0u l=0.13u
XMN9  n1   ckln VSS  VSS  sg13_lv_nmos w=4.0u l=0.13u

.ends tf_clkbuf
