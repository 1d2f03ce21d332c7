# Merge through d_cosim: wide ports and the time unit

Two faults were met while running the merge RTL inside ngspice.

A single 33-bit input port (ck2x, ckc, rst_n, THC, THF) reached Icarus
scrambled: ck2x arrived on bit 0 and the top bit stayed 0. With ports of 32
bits or less the order was right, so the wrapper has two input ports (18 and
15 bits), which d_cosim fills in turn from one list, most significant bit
first.

With a module time unit of 1 ns, d_cosim handed events to Icarus rounded to
the nearest nanosecond, so a CK2X edge and the CKC edge 0.26 ns after it could
arrive in one time step and the merge read the new CKC at the old edge. The
wrapper now has a time unit of 1 ps. A transistor-level run of the phase
generator with the merge then registered a new D on every q0.
