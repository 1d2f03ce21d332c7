# Leg amplifiers interacting through the replica

## Symptom

legs_loop measured 3 to 22 degrees of phase margin on the two leg amplifiers with shunt capacitors of 0.8 pF, then 1.6 and 3.1 pF, on their outputs. Moving capacitance from one loop to the other made the other loop unstable, and the loop gains showed a resonant peak near the crossover.

## Cause

The replica resistor sits between two regulated current sources (the top sense PMOS and the bottom sense NMOS). Each end is low impedance only within its own loop bandwidth, so above a few hundred kilohertz each loop sees the replica in series with the other end's rising output impedance, and the two loops form one coupled system with a poorly damped pair of poles.

## Fix

Each amplifier is now compensated by a 28 x 28 um MIM capacitor (1.57 pF) from its output to the sense node that it regulates. At high frequency the sense device then acts as a diode, so both replica ends stay low impedance and the loops no longer couple. legs_loop gives 86.8 degrees at tt, ss and ff in both modes, with 41 to 51 dB of loop gain and crossovers from 0.13 to 1 MHz.
