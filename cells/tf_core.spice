* ============================================================================
* tf_core.spice  both interleaved slices of one threshold
* ============================================================================
.subckt tf_core VIN VREF CKA CKB QA QB VDD VSS

XA    VIN  VREF CKA  QA   VDD VSS  tf_slice
XB    VIN  VREF CKB  QB   VDD VSS  tf_slice

.ends tf_core
