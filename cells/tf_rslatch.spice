* ============================================================================
* tf_rslatch.spice  NAND set-reset latch holding the decision
* ============================================================================
.subckt tf_rslatch SN RN Q QN VDD VSS

* set half
XMP1  L    SN   VDD  VDD  sg13_lv_pmos w=2.0u l=0.13u   $ strong set pull-up: L rises while SN is still near 0.6 V
XMP2  L    LN   VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XMN1  L    SN   n1   VSS  sg13_lv_nmos w=1.0u l=0.13u
XMN2  n1   LN   VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u

* reset half
XMP3  LN   RN   VDD  VDD  sg13_lv_pmos w=2.0u l=0.13u
XMP4  LN   L    VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XMN3  LN   RN   n2   VSS  sg13_lv_nmos w=1.0u l=0.13u
XMN4  n2   L    VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u

* output inverters, one on each side for equal latch loads
XMP5  Q    LN   VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u   $ Q from LN: two stages to a rising Q, one to a falling Q
XMN5  Q    LN   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMP6  QN   L    VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XMN6  QN   L    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

.ends tf_rslatch
