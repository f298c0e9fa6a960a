* Estimated wire load
.subckt wire_load n vss c=10f
C1 n vss {c}
.ends wire_load
