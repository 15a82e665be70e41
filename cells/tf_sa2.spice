* ============================================================================
* tf_sa2.spice  reduced StrongArm fired after SA1 resolves
* ============================================================================
.subckt tf_sa2 INP INN CK OUTP OUTN VDD VSS

* input pair
XM1   X    INP  S    VSS  sg13_lv_nmos w=2.0u l=0.13u   $ a quarter of SA1's width; its offset is moot once SA1 has resolved
XM2   Y    INN  S    VSS  sg13_lv_nmos w=2.0u l=0.13u

* clocked tail
XMT   S    CK   VSS  VSS  sg13_lv_nmos w=4.0u l=0.13u

* cross-coupled latch
XM3   OUTN OUTP X    VSS  sg13_lv_nmos w=2.0u l=0.13u
XM4   OUTP OUTN Y    VSS  sg13_lv_nmos w=2.0u l=0.13u
XM5   OUTN OUTP VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XM6   OUTP OUTN VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u

* precharge while CK is low
XMP1  OUTN CK   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
XMP2  OUTP CK   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
XMP3  X    CK   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u   $ resets X and Y too, so no state survives a period
XMP4  Y    CK   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u

.ends tf_sa2
