* ============================================================================
* tf_bias.spice  tail and cascode bias of one core
* ============================================================================
.subckt tf_bias VDD VBN VCAS VSS

* tail reference, (VDD - Vgs) / R
XRB1  VDD  rb   VSS  rppd w=0.5u l=29.6u                $ 24 uA at tt, 190 uA in the tail
XRB2  rb   VBN  VSS  rppd w=0.5u l=29.6u
XMD   VBN  VBN  VSS  VSS  sg13_lv_nmos w=4u l=1u ng=2   $ two fingers of the tail's sixteen, so the ratio is exact

* cascode gate, two stacked diodes
* The pair's source sits near the tap less its Vgs, so the cascode gate should
* stay near 1 V at every corner rather than follow VDD. Two 1 um diodes give
* 0.99 to 1.06 V from ss_cold to ff_hot, where a divider of VDD moved 0.2 V.
XRC   VDD  VCAS VSS  rppd w=0.5u l=40u                  $ 4 to 13 uA, so the stack stays on at 1.08 V
XMC1  VCAS VCAS vc   VSS  sg13_lv_nmos w=1u l=1u
XMC2  vc   vc   VSS  VSS  sg13_lv_nmos w=1u l=1u

* decoupling
XCB   VBN  VSS  cap_cmim w=13u l=13u                    $ 0.25 pF holds the tail current through the clocked kicks
XCC   VCAS VSS  cap_cmim w=13u l=13u

.ends tf_bias
