* ============================================================================
* tf_inmux.spice  input select between PMT and tester pin
* ============================================================================
.subckt tf_inmux PMT TEST TESTEN VIN VDD VSS

* select inverter
XMP0  TENB TESTEN VDD  VDD  sg13_lv_pmos w=1.0u l=0.13u
XMN0  TENB TESTEN VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* PMT gate, on while TESTEN is low
XMP1  VIN  TESTEN PMT  VIN  sg13_lv_pmos w=60.0u l=0.13u ng=12  $ n-well on VIN removes body effect: under 250 ohm from 0.64 to 0.80 V at 1.08 V
XMN1  VIN  TENB   PMT  VSS  sg13_lv_nmos w=10.0u l=0.13u ng=2   $ helps at the fast corners only

* tester gate, on while TESTEN is high
XMP2  VIN  TENB   TEST VIN  sg13_lv_pmos w=60.0u l=0.13u ng=12  $ pins must stay below VIN + 0.5 V while deselected
XMN2  VIN  TESTEN TEST VSS  sg13_lv_nmos w=10.0u l=0.13u ng=2

.ends tf_inmux
