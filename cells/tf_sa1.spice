* ============================================================================
* tf_sa1.spice  first StrongArm on the preamplifier outputs
* ============================================================================
.subckt tf_sa1 INP INN CK OUTP OUTN VDD VSS

* input pair
XM1   X    INP  S    VSS  sg13_lv_nmos w=4u l=0.26u   $ 2.1 um2 a side, divided by the preamplifier gain
XM1B  X    INP  S    VSS  sg13_lv_nmos w=4u l=0.26u   $ second instance for the common-centroid row
XM2   Y    INN  S    VSS  sg13_lv_nmos w=4u l=0.26u
XM2B  Y    INN  S    VSS  sg13_lv_nmos w=4u l=0.26u

* clocked tail
XMT   S    CK   VSS  VSS  sg13_lv_nmos w=8u l=0.13u

* cross-coupled latch
XM3   OUTN OUTP X    VSS  sg13_lv_nmos w=3u l=0.13u   $ regeneration at ss_cold, where Vth is near VDD/2
XM4   OUTP OUTN Y    VSS  sg13_lv_nmos w=3u l=0.13u
XM5   OUTN OUTP VDD  VDD  sg13_lv_pmos w=2u l=0.13u
XM6   OUTP OUTN VDD  VDD  sg13_lv_pmos w=2u l=0.13u

* precharge while CK is low
XMP1  OUTN CK   VDD  VDD  sg13_lv_pmos w=2u l=0.13u
XMP2  OUTP CK   VDD  VDD  sg13_lv_pmos w=2u l=0.13u
XMP3  X    CK   VDD  VDD  sg13_lv_pmos w=4u l=0.13u   $ fast reset of the drains, so no decision survives a period
XMP4  Y    CK   VDD  VDD  sg13_lv_pmos w=4u l=0.13u

.ends tf_sa1
