* ============================================================================
* tf_slice.spice  one comparator slice on one clock phase
* ============================================================================
.subckt tf_slice VP VN CK Q VDD VSS

XCLK  CK   CK1  VDD VSS                      tf_clkbuf
XSA1  VP   VN   CK1  O1P O1N VDD VSS         tf_sa1
XDONE O1P  O1N  CK1  CK2 VDD VSS             tf_done
XSA2  O1P  O1N  CK2  O2P O2N VDD VSS         tf_sa2
XLAT  O2N  O2P  Q    QN  VDD VSS             tf_rslatch

.ends tf_slice
