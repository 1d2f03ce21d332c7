# A coarse tap on two ports

RCP_j and RCN_(16-j) are the same ladder tap (tap 8j), but a subcircuit cannot join two of its ports without an element. The kit's net-tie subcircuit is not accepted by signoff ("the schematic of refladder has no .subckt short"). The six strips of each segment that meet at a coarse tap are therefore split, three ending on the RCP port and three on the RCN port, on both sides of the tap. The two ports carry no DC current and sit at the same voltage by symmetry, to within about 30 uV from strip mismatch. A layout must keep the two groups as separate nets.
