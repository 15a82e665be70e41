* ============================================================================
* tf_core.spice  preamplifier and both interleaved slices of one threshold
* ============================================================================
.subckt tf_core VIN VREF CKA CKB QA QB VDD VSS

XBIAS VDD  VREF VBN  VCAS VSS               tf_bias
XPRE  VREF VIN  VBN  VCAS VPA VNA VPB VNB VDD VSS  tf_pre
XA    VPA  VNA  CKA  QA   VDD VSS           tf_slice
XB    VPB  VNB  CKB  QB   VDD VSS           tf_slice

.ends tf_core
