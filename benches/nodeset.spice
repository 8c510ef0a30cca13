* Narsen regulation nodeset

* Lead the DC operating point to regulation with OVP low, the clamp and the pull-down off
* The start-up holds, the comparator's decision stages, the clamp and the pull-down each have a
* second state, and without these hints the DC solution can fail at a corner or settle mid
* start-up. SS is left out, because a hint at VDD stopped the idle operating point of
* loop_loads at ss_cold.
.nodeset v(rail)=1.2 v(sense)=1.2 v(xdut.fb)=0.6
+ v(xdut.xcore.hold)=0 v(xdut.xcore.ovphold)=0 v(ovp)=0
+ v(xdut.xcore.xcmp.trip)=1.9 v(xdut.xcore.xcmp.flag)=0.6 v(xdut.xcore.xcmp.flagb)={vdd}
+ v(xdut.xcore.xcmp.sw)=0 v(xdut.xcore.xout.k)=0 v(xdut.xcore.xout.pdn)=0
