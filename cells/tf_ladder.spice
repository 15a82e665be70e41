* ============================================================================
* tf_ladder.spice  rppd reference ladder with decoupled taps
* ============================================================================
.subckt tf_ladder VRT VRB VREF1 VREF2 VREF3 VREF4 VREF5 VREF6 VREF7 VSS

* eight equal segments, 20 mV each
XR1   VRT   VREF1 VSS  rppd w=12u l=1.5u    $ 38 ohm (41.5 at wcs): the taps forget the preamplifiers' charge within a period
XR2   VREF1 VREF2 VSS  rppd w=12u l=1.5u 
XR3   VREF2 VREF3 VSS  rppd w=12u l=1.5u 
XR4   VREF3 VREF4 VSS  rppd w=12u l=1.5u 
XR5   VREF4 VREF5 VSS  rppd w=12u l=1.5u 
XR6   VREF5 VREF6 VSS  rppd w=12u l=1.5u 
XR7   VREF6 VREF7 VSS  rppd w=12u l=1.5u 
XR8   VREF7 VRB   VSS  rppd w=12u l=1.5u 

* tap decoupling
XC1   VREF1 VSS  cap_cmim w=18.5u l=18.5u   $ 0.51 pF holds the tap against switch injection from both slices
XC2   VREF2 VSS  cap_cmim w=18.5u l=18.5u
XC3   VREF3 VSS  cap_cmim w=18.5u l=18.5u
XC4   VREF4 VSS  cap_cmim w=18.5u l=18.5u
XC5   VREF5 VSS  cap_cmim w=18.5u l=18.5u
XC6   VREF6 VSS  cap_cmim w=18.5u l=18.5u
XC7   VREF7 VSS  cap_cmim w=18.5u l=18.5u

.ends tf_ladder
