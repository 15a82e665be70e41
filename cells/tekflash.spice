* ============================================================================
* tekflash.spice  one pixel channel: mux, ladder, seven cores
* ============================================================================
.subckt tekflash PMT TEST TESTEN VRT VRB CKA CKB
+ QA1 QA2 QA3 QA4 QA5 QA6 QA7 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD VSS

XMUX  PMT TEST TESTEN VIN VDD VSS                          tf_inmux
XLAD  VRT VRB VREF1 VREF2 VREF3 VREF4 VREF5 VREF6 VREF7 VSS tf_ladder

* one core a threshold
XC1   VIN VREF1 CKA CKB QA1 QB1 VDD VSS  tf_core
XC2   VIN VREF2 CKA CKB QA2 QB2 VDD VSS  tf_core
XC3   VIN VREF3 CKA CKB QA3 QB3 VDD VSS  tf_core
XC4   VIN VREF4 CKA CKB QA4 QB4 VDD VSS  tf_core
XC5   VIN VREF5 CKA CKB QA5 QB5 VDD VSS  tf_core
XC6   VIN VREF6 CKA CKB QA6 QB6 VDD VSS  tf_core
XC7   VIN VREF7 CKA CKB QA7 QB7 VDD VSS  tf_core

* estimated wire loads
XWV   VIN   VSS  cparasitic c=60f
XWT1  VREF1 VSS  cparasitic c=20f
XWT2  VREF2 VSS  cparasitic c=20f
XWT3  VREF3 VSS  cparasitic c=20f
XWT4  VREF4 VSS  cparasitic c=20f
XWT5  VREF5 VSS  cparasitic c=20f
XWT6  VREF6 VSS  cparasitic c=20f
XWT7  VREF7 VSS  cparasitic c=20f
XWCA  CKA   VSS  cparasitic c=40f
XWCB  CKB   VSS  cparasitic c=40f

.ends tekflash
