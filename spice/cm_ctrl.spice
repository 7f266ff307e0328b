* cm_ctrl: Nauta common-mode network on one node pair (p, n).
* Two self-loaded inverters (p -> p, n -> n) and two cross-coupled inverters
* (n -> p, p -> n) of equal size: to a common-mode voltage they are a
* conductance of 2 g a node, pulling the pair to the unit inverter's trip
* point; to a differential voltage the self-loaded +g and the cross-coupled -g
* cancel, so the network adds no differential damping (only the drains'
* output conductance) and no odd-order distortion.
* Built from gm_bit so that the trip point, switch drop included, is the one
* of the arrays and of the rail's replica. The source switches are held on:
* en at VDDT (no VDD port here; about 0.2 mV more drop than at VDD), enb at VSS.
* units: inverters a side in each of the four, one place to change the size.
* 80 units: the filter's common-mode loop through gm3 and gm4 is positive, and
* stays stable while (2g + gm2)(2g) > gm3 gm4; with g = 80 u, gm2 = 0 and
* gm3 = gm4 = 127 u: 160 x 160 = 25600 > 16129, a 1.6x margin.
.subckt cm_ctrl p n vddt vss units=80
XS p n p n vddt vss vddt vss gm_bit units={units}    ; self-loaded pair: +g common and differential
XC p n n p vddt vss vddt vss gm_bit units={units}    ; cross-coupled pair: +g common, -g differential
.ends cm_ctrl
