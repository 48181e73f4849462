* Test case of pidra/checks/ring.py, written here: a "stage" that only passes
* its input on through a resistor and leaks to ground, so that a ring of three
* settles at 0 V and cannot oscillate.
.subckt ring_stuck A VGND VPWR Y
R1 A Y 1k
R2 Y VGND 10k
C1 Y VGND 1f
.ends
