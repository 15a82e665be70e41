* ============================================================================
* tf_rslatch.spice  NAND set-reset latch holding the decision
* ============================================================================
.subckt tf_rslatch SN RN Q QN VDD VSS

* set half
XMP1  L    SN   VDD  VDD  sg13_lv_pmos w=3.0u l=0.13u   $ strong pull-up: L rises while SN is still near 0.6 V
XMP2  L    LN   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
XMN1  L    SN   n1   VSS  sg13_lv_nmos w=1.0u l=0.13u
XMN2  n1   LN   VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u

* reset half
XMP3  LN   RN   VDD  VDD  sg13_lv_pmos w=3.0u l=0.13u
XMP4  LN   L    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
XMN3  LN   RN   n2   VSS  sg13_lv_nmos w=1.0u l=0.13u
XMN4  n2   L    VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u

* output copies of L and LN
* Each output is a second NAND on the same inputs as its latch node, so a falling
* SN reaches Q in one stage and the output wire never loads the latch.
XMP5  Q    SN   VDD  VDD  sg13_lv_pmos w=1.5u l=0.13u
XMP6  Q    LN   VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XMN5  Q    SN   n3   VSS  sg13_lv_nmos w=3.0u l=0.13u
XMN6  n3   LN   VSS  VSS  sg13_lv_nmos w=3.0u l=0.13u
XMP7  QN   RN   VDD  VDD  sg13_lv_pmos w=1.5u l=0.13u
XMP8  QN   L    VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XMN7  QN   RN   n4   VSS  sg13_lv_nmos w=3.0u l=0.13u
XMN8  n4   L    VSS  VSS  sg13_lv_nmos w=3.0u l=0.13u

.ends tf_rslatch
