* Written by lumploadreg (python -m lumploadreg) from the ring_n object; do not edit.
* ring_n: ntap guard ring to VIN
.subckt ring_n VIN
.ends ring_n
