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

* output load and hold source
Cload {output} 0 1f
Rhold {output} hold 1e15
Vhold hold 0 0

Xdut {ports} {subckt}
.end
