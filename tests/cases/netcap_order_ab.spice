* two nets of unequal capacitance, the larger first, a test case of the netcap reader
.subckt cell VSS P Q
C0 P VSS 2f
C1 Q VSS 1f
.ends
