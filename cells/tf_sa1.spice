* ============================================================================
* tf_sa1.spice  first StrongArm with sampled input gates
* ============================================================================
.subckt tf_sa1 INP INN CKS CK OUTP OUTN VDD VSS

* sampling switches, open while CKS is high
XMSP  GP   CKS  INP  INP  sg13_lv_pmos w=6.0u l=0.13u   $ own n-well on the input: no body effect, 2.4 kohm at 0.64 V, ss_cold
XMSN  GN   CKS  INN  INN  sg13_lv_pmos w=6.0u l=0.13u   $ matched to XMSP so injection is common mode

* input pair
XM1   X    GP   S    VSS  sg13_lv_nmos w=4.0u l=0.5u ng=1   $ 4 um2 each for 2.8 mV pair sigma, L >= 0.5 um against dL/dW draws
XM2   Y    GN   S    VSS  sg13_lv_nmos w=4.0u l=0.5u ng=1
XM1B  X    GP   S    VSS  sg13_lv_nmos w=4.0u l=0.5u ng=1   $ second finger, own instance for common centroid
XM2B  Y    GN   S    VSS  sg13_lv_nmos w=4.0u l=0.5u ng=1

* tail, on in both phases
XMT   S    VDD  VSS  VSS  sg13_lv_nmos w=3.0u l=0.13u   $ gate at VDD: conducts in reset too, so the source keeps its evaluation level

* cross-coupled latch
XM3   OUTN OUTP X    VSS  sg13_lv_nmos w=3.0u l=0.13u   $ regeneration at ss_cold, where Vth is near VDD/2
XM4   OUTP OUTN Y    VSS  sg13_lv_nmos w=3.0u l=0.13u
XM5   OUTN OUTP VDD  VDD  sg13_lv_pmos w=2.0u l=0.13u
XM6   OUTP OUTN VDD  VDD  sg13_lv_pmos w=2.0u l=0.13u

* precharge while CK is low
XMP1  OUTN CK   VDD  VDD  sg13_lv_pmos w=2.0u l=0.13u
XMP2  OUTP CK   VDD  VDD  sg13_lv_pmos w=2.0u l=0.13u
XMP3  X    CK   VDD  VDD  sg13_lv_pmos w=2.0u l=0.26u   $ carries the reset current: long L for matching, weak so the drains start low
XMP4  Y    CK   VDD  VDD  sg13_lv_pmos w=2.0u l=0.26u

.ends tf_sa1
