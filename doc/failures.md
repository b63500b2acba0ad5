# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept. The figures of each entry come from `signoff sim` runs of the vmin, startup or trim bench at the time, on the schematic. The figures of the kept design are those of the datasheet.

## Pair capacitance twice its budget

The first pair, 300 um wide with 4 pF coupling capacitors, put the oscillator at 335 MHz at code 32. An AC run without the banks gave 1.0 pF a drain against the 0.45 pF budget, because the native device's gate and overlap capacitance reach the drain twice, through its own Miller path and through the other side's coupling capacitor. The pair width was kept, since start-up at ff_hot needs it, and the fixed plates of the bank were cut to 2 x 5.6 um square a side.

## Coupling ratio of 0.82

With 4 pF coupling capacitors the gate swing was only 0.82 of the drain swing at ff_hot, so the minimum supply at ff_hot was 74 mV. The gate's Miller load and the low cap corner had not been counted. The coupling capacitors were doubled to 8 pF, which brought the ratio near 0.9 and the ff_hot minimum supply to 69.8 mV.

## Replica current too high for ff_hot

With 20 uA into a 30 um replica the pair's gate sat at 11 mV at ff_hot, where the native device is already in moderate inversion at 0 V, and the minimum supply there was 77 mV. The replica was widened to 60 um, which puts the gate at 5.7 mV at ff_hot and 46 mV at ss_cold.

## Gate bias slow after a rail step

The rail step couples through the coupling capacitors onto both gates, which then recover through the gate resistors. With about 36 kOhm the amplitude was still drifting 1.3 us after the step at ss_cold. The gate resistors were cut to about 25 kOhm (0.2 us), which costs about 32 uS a side of tank loss.

## Trim steps not monotonic with 80 ns per code

The stepped-code transient at 80 ns per code gave steps from -0.9 to +2 MHz. A code change moves the pair's gate bias through the same coupling path, and the frequency settles with the gate time constant. Weak pull-ups and pull-downs on the open branches were tried and made it worse, because at 403 MHz their resistance is comparable with a small branch's capacitive reactance, so the low bits never fully open. The pull devices were removed, and the trim bench now holds each code for 200 ns, which gave monotonic steps. The open branches' bottom plates float at DC, which is noted in the datasheet.

## Coincident code edges stall the transient

At 200 ns per code, the falling edge of one code bit and the rising edge of the next fell within rounding of each other at 12.8 us, and ngspice stopped with a time step of 5e-23 s. The bits are now skewed by 10 ps each.

## Frequency settling slow after a rail step

With 25 kOhm gate resistors and a 70k over 35k replica divider, the frequency at code 32 was still 0.25% low (tt) and 0.17% low (ss_cold) 2 us after the rail step, and settled only after about 3 us (6 us records from the start-up bench's circuit, schematic). The step lifts both gates through the coupling capacitors by about 0.9 of the rail. The extra gate charge pulls the replica's drain down into triode, so the replica's loop stops holding vg and the charge drains only through the passive divider, about 16 pF behind 36 kOhm. The gate resistors were cut to about 10 kOhm and the divider to about 7k over 3.5k, so the gates recover with about 80 ns through a vg of about 2 kOhm, and the frequency is within 0.1% about 0.5 us after the step at ss_cold. The divider now takes up to 9 uA at ss_cold, so the replica feed was raised from 20 to 30 uA.

## Band missed at ss devices with capacitors low

With the faster divider alone on a 20 uA feed, vg at ss_cold fell from 46 to 35 mV. The pair then ran at a lower inversion level with less capacitance, and code 63 at ss devices with capacitors low came out at 409.2 MHz, above the band (settled 1.5 us records, schematic). Raising the replica feed to 30 uA restored vg to about 48 mV at ss_cold and brought code 63 there to 403.2 MHz, at the cost of vg rising from 5.7 to about 9 mV at ff_hot and the minimum supply there from 69.8 to 70.8 mV.
