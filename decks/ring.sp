* PIDRA ring deck: {title}
* Closed rings of inverter stages, one ring a case, each stage driving only
* the next; every ring starts from alternating levels, so that its last stage
* disagrees with its first and the ring starts at once. Filled in by
* pidra/checks/ring.py, which measures node 1 of each ring from {wave}.

.include {header}
{netlists}

* supplies of every stage
Vpwr pwr 0 {vdd}

* rings: stage k drives node k+1, and the last drives node 1
{rings}

.ic {levels}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {max_step}
wrdata {wave} {vectors}
echo {done}
.endc
.end
