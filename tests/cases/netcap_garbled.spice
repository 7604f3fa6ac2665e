* a capacitor with an unreadable value, a test case of the netcap reader
.subckt cell VSS P
C0 P VSS two_fF
.ends
