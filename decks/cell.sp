* PIDRA characterisation bench: {subckt}
* Filled in by pidra/session.py. Sources, load and Rsbd are altered point by point.

.lib {model_lib} tt
.include {netlist}
.temp {temp}

* supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* inputs, each a pulse whose levels and timing the session sets
{sources}

* output load and hold branch; the switch opens before an enable edge
Cload {output} 0 1f
Shold {output} hold hctl 0 hswitch
Vhctl hctl 0 pulse(0 0 0 1p 1p 1 2)
Vhold hold 0 pulse(0 0 0 1p 1p 1 2)
.model hswitch sw vt=0.5 vh=0 ron=1e-3 roff=1e15

Xdut {ports} {subckt}
.end
