* ============================================================================
* tf_inmux.spice  input select between PMT and tester pin
* ============================================================================
.subckt tf_inmux PMT TEST TESTEN VIN VDD VSS

* select inverter
XMP0  TENB TESTEN VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XMN0  TENB TESTEN VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* PMT gate, on while TESTEN is low
XMP1  VIN  TESTEN PMT  VIN  sg13_lv_pmos w=120.0u l=0.13u ng=24 $ 119 ohm at 0.64 V at ss_cold bounds tap 7's lag on the bus; n-well on VIN removes body effect
XMN1  VIN  TENB   PMT  VSS  sg13_lv_nmos w=10.0u l=0.13u ng=2   $ helps at the fast corners only

* tester gate, on while TESTEN is high
XMP2  VIN  TENB   TEST VIN  sg13_lv_pmos w=60.0u l=0.13u ng=12  $ pins must stay below VIN + 0.5 V while deselected
XMN2  VIN  TESTEN TEST VSS  sg13_lv_nmos w=10.0u l=0.13u ng=2

.ends tf_inmux
