* ============================================================================
* tf_bias.spice  tail and cascode bias of one core
* ============================================================================
.subckt tf_bias VDD VREF VBN VCAS VSS

* tail reference, (VDD - Vgs) / R
XRB1  VDD  rb   VSS  rppd w=0.5u l=29.6u                $ 24 uA at tt, 190 uA in the tail
XRB2  rb   VBN  VSS  rppd w=0.5u l=29.6u
XMD   VBN  VBN  VSS  VSS  sg13_lv_nmos w=4u l=1u ng=2   $ two fingers of the tail's sixteen, so the ratio is exact

* cascode gate, a source follower of the core's own tap
* The pair's source sits one Vgs below the tap, so the gate that keeps the pair
* out of triode is a nearly fixed step above the tap, whatever the supply.
XRC   VDD  VCAS VSS  rppd w=0.5u l=40u                  $ 13 uA at ff_hot, near zero at ss_cold, where VCAS rests at VDD
XMF   VSS  VREF VCAS VDD  sg13_lv_pmos w=24u l=0.5u ng=12  $ weak inversion, VCAS 0.28 to 0.38 V over the tap; 2 um fingers keep the n-well under 3 um

* decoupling
XCB   VBN  VSS  cap_cmim w=13u l=13u                    $ 0.25 pF holds the tail current through the clocked kicks
XCC   VCAS VSS  cap_cmim w=13u l=13u

.ends tf_bias
