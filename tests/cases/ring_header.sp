* Test case of pidra/checks/ring.py, written here: a header that holds no model,
* for rings of resistors alone.
.temp 25
