* two nets of unequal capacitance, the smaller first, a test case of the netcap reader
.subckt cell VSS P Q
C0 P VSS 1f
C1 Q VSS 2f
.ends
