# Master diode drawn as one wide device

The master diodes were first drawn as single devices (W = 80 um and W = 16 um)
while the current sources in the blocks are units of W = 5 um and W = 2 um.
The startup bench showed 6.2 uA a unit where 4.8 uA was expected, and a speed
ratio of 3.67 instead of 4.

Cause: the kit's threshold depends on width, so a wide master and narrow copies
do not mirror one to one.

Fix: each master is made of the same unit device as the copies (m = 16 and
m = 8), and the first leg of each master got the same series switch as the
switched legs, held on. The ratio became 3.96 (IBP) and 3.94 (IBN).
