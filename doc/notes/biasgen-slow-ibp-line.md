# IBP line too slow to start at low speed

The first bias generator drove IBP from an 8-unit master diode. At low speed the
master carries 10 uA, and the line, which holds the gates of about 360 current
source units (about 9 pF), took 923 ns to come within 2% at ss, -40 C
(startup bench), against the 1000 ns limit.

Cause: the master's 1/gm at a quarter current, about 20 kohm, with the line's
capacitance.

Fix: a 16-unit master fed by four 20 uA legs. The same run then gave 465 ns at
ss and 339 ns at tt.
