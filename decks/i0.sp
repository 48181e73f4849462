* i0.sp : defect current bench, one nfet_01v8
* ----------------------------------------------------------------------------
* The models set igcmod = 0 and igbmod = 0, so a source on the gate carries no
* DC current. Vdd is placed on the drain instead, and the averaged supply
* current is the off-state current of the device.

.lib {model_lib} tt
.temp {temp}
.option gmin={gmin}

* ---------------------------------------------------------------- bench
Vdd  d  0  {vdd}
Vg   g  0  0
Vs   s  0  0
Vb   b  0  0
X1   d  g  s  b  sky130_fd_pr__nfet_01v8  w={w}  l={l}

* ---------------------------------------------------------------- measure
.tran 10p 5n
.meas tran idd_avg avg i(Vdd) from=0 to=5n

.end
