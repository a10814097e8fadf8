* Written by lumploadreg (python -m lumploadreg) from the ring_p object; do not edit.
* ring_p: ptap guard ring to VSS
.subckt ring_p VSS
.ends ring_p
