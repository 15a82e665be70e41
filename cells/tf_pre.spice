* ============================================================================
* tf_pre.spice  cascoded preamplifier with one output pair per slice
* ============================================================================
.subckt tf_pre INP INN VBN VCAS OUTPA OUTNA OUTPB OUTNB VDD VSS

* Slice B resets on the edge on which slice A samples, and on one shared output
* pair its reset kick followed its last decision (4 mV of hysteresis). Each slice
* therefore has its own half of the pair, cascodes and loads. The split is made
* at the pair, not at the cascodes, so cascode mismatch never shares a current.

* input pair, slice A half
XMPA1 dna   INP  s    VSS  sg13_lv_nmos w=6u l=0.5u ng=2    $ 6 um2 a side and slice: 2.3 mV of Vth sigma
XMPA2 dna   INP  s    VSS  sg13_lv_nmos w=6u l=0.5u ng=2    $ L = 0.5 um keeps the dL and dW draws small
XMNA1 dpa   INN  s    VSS  sg13_lv_nmos w=6u l=0.5u ng=2
XMNA2 dpa   INN  s    VSS  sg13_lv_nmos w=6u l=0.5u ng=2

* input pair, slice B half
XMPB1 dnb   INP  s    VSS  sg13_lv_nmos w=6u l=0.5u ng=2
XMPB2 dnb   INP  s    VSS  sg13_lv_nmos w=6u l=0.5u ng=2
XMNB1 dpb   INN  s    VSS  sg13_lv_nmos w=6u l=0.5u ng=2
XMNB2 dpb   INN  s    VSS  sg13_lv_nmos w=6u l=0.5u ng=2

* cascodes
XMCPA OUTNA VCAS dna  VSS  sg13_lv_nmos w=12u l=0.13u ng=2  $ low Vgs so VCAS fits under VDD at ss_cold
XMCNA OUTPA VCAS dpa  VSS  sg13_lv_nmos w=12u l=0.13u ng=2
XMCPB OUTNB VCAS dnb  VSS  sg13_lv_nmos w=12u l=0.13u ng=2
XMCNB OUTPB VCAS dpb  VSS  sg13_lv_nmos w=12u l=0.13u ng=2

* split loads
XRPA1 VDD   rpa  VSS  rppd w=1u l=11.8u                     $ 6 kohm at 100 uA: gain 3.5 to 3.9 over corners
XRPA2 rpa   OUTPA VSS rppd w=1u l=11.8u
XRNA1 VDD   rna  VSS  rppd w=1u l=11.8u
XRNA2 rna   OUTNA VSS rppd w=1u l=11.8u
XRPB1 VDD   rpb  VSS  rppd w=1u l=11.8u
XRPB2 rpb   OUTPB VSS rppd w=1u l=11.8u
XRNB1 VDD   rnb  VSS  rppd w=1u l=11.8u
XRNB2 rnb   OUTNB VSS rppd w=1u l=11.8u

* tail
XMT   s     VBN  VSS  VSS  sg13_lv_nmos w=32u l=1u ng=16  $ half the current a finger: Vdsat 0.25 V at ff_hot under the 0.29 V on tap 7

.ends tf_pre
