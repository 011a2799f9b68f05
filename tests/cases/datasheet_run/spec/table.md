| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Duty-cycled read, both ranges, worst error against nominal gain (typical) | at most 3 | 0.1 | %FS | tt_3v3_27 | 0.1 | 0.1 | met on the schematic |
| Duty-cycled read, both ranges, worst error against nominal gain | at most 3 | 0.5 | %FS | ff_3v6_105 | 0.2 | 0.5 | met on the schematic |
| Gain error in the 8 V/V range | at least -3, at most 3 | 1.3 | % | ff_3v6_105 vcm=1.4 sample 2 | 0.2 | 1.3 | met on the schematic |
| Gain error in the 32 V/V range | at least -3, at most 3 | -0.8 | % | tt_3v3_27 vcm=1.1 sample 1 | -0.8 | 0.3 | met on the schematic |
| Nonlinearity over +-100 mV input at gain 8 | at most 0.5 | 0.23 | %FS | ff_3v6_105 vcm=1.4 | 0.1 | 0.23 | met on the schematic |
| Nonlinearity over +-25 mV input at gain 32 | at most 0.5 | 0.123 | %FS | ff_3v6_105 vcm=1.4 | 0.02 | 0.123 | met on the schematic |
| Nonlinearity at gain 8, stretch goal | at most 0.2 | 0.23 | %FS | ff_3v6_105 vcm=1.4 | 0.1 | 0.23 | missed on the schematic (stretch) |
| -3 dB bandwidth at gain 8 | at least 1 | 1.5 | MHz | tt_3v3_27 | 1.5 | 1.8 | met on the schematic |
| -3 dB bandwidth at gain 32 | at least 0.25 | 0.5 | MHz | tt_3v3_27 | 0.5 | 0.65 | met on the schematic |
| Wake-up to 1% of final output, gain 8 | at most 5 | 3.85 | us | ff_3v6_105 vcm=1.4 | 3 | 3.85 | met on the schematic |
| Wake-up to 1% of final output, gain 32 | at most 5 | 4.85 | us | ff_3v6_105 vcm=1.4 | 4 | 4.85 | met on the schematic |
| Input-referred offset sigma at gain 32, before trim | at most 1.5 | 1 | mV | tt_3v3_27, sigma of 30 samples | 1 | 1 | met on the schematic |
| Active supply current | at most 1.7 | 1 | mA | tt_3v3_27 | 1 | 1 | met on the schematic |
| Powered-down supply current at 105 C | at most 2 | 0.04 | uA | ff_3v6_105 temp=105 | 0.01 | 0.04 | met on the schematic |
| Input noise density at 100 kHz, gain 32 | at most 25 | 34 | nV/rtHz | ff_3v6_105 | 22 | 34 | missed on the schematic (stretch) |
| Phase margin, first-stage amplifier A1, both ranges | at least 45 | 60 | deg | tt_3v3_27 | 60 | 60 | met on the schematic |
| Phase margin, first-stage amplifier A2, both ranges | at least 45 | 60 | deg | tt_3v3_27 | 60 | 60 | met on the schematic |
| Phase margin, difference stage A3 | at least 45 | 55 | deg | tt_3v3_27 | 55 | 55 | met on the schematic |
| Phase margin, resistor servo loop, both ranges | at least 45 | 60 | deg | tt_3v3_27 | 60 | 60 | met on the schematic |
| Bias start-up to 90% of its current, from enable and from a slow supply ramp | at most 1 | 0.1 | us | tt_3v3_27 | 0.1 | 0.1 | met on the schematic |
| Model gain against transistor gain, 32 V/V range | at least -1, at most 1 |  | % |  |  |  | not measured |
| Open-loop gain of A1 on its real load, both ranges | at least 86 | 100 | dB | tt_3v3_27 | 100 | 100 | met on the schematic |
| Servo bridge V(P) - V(Q) at gain 32 | at least -0.3, at most 0.3 | 0.1 | mV | tt_3v3_27 | 0.1 | 0.1 | met on the schematic |
| VDD - VCN, least over both ranges' DC sweeps: room of the VCN follower under the supply | at least 0.2 | 0.3 | V | ss_3v0_105 vcm=1.1 sample 3 | 0.3 | 0.6 | met on the schematic |
| VCP, least over both ranges' DC sweeps: room of the VCP follower over its sink | at least 0.15 | 0.2 | V | ss_3v0_105 vcm=1.1 sample 3 | 0.2 | 0.3 | met on the schematic |
| Largest forward bias of a resistor p+ node (RA, RB, XA, XB, Q, PM) over NW during wake-up, gain 8 | at most 200 | 100 | mV | tt_3v3_27 | 100 | 100 | met on the schematic |
| Largest forward bias of a resistor p+ node (RA, RB, XA, XB, Q, PM) over NW during wake-up, gain 32 | at most 200 | 150 | mV | tt_3v3_27 | 150 | 150 | met on the schematic |
| Phase margin of both nullator loops, both ranges | at least 45 | 60 | deg | tt_3v3_27 | 60 | 60 | met on the schematic |
| Phase margin of the PM sink loop that holds RT at the sections' midpoint, both ranges | at least 45 | 55 | deg | tt_3v3_27 | 55 | 55 | met on the schematic |
| Phase margin of fres_ctrl's level reference loop, cut at the gate of its pass device, both ranges | at least 45 | 70 | deg | tt_3v3_27 | 70 | 70 | met on the schematic |
| Phase margin of the NW trim loop, cut at the trim amplifier's NW input, both ranges | at least 45 | 70 | deg | tt_3v3_27 | 70 | 70 | met on the schematic |
| NW against the input common mode, settled after wake-up, gain 8 | at most 20 | 10 | mV | tt_3v3_27 | 10 | 10 | met on the schematic |
| NW against the input common mode, settled after wake-up, gain 32 | at most 20 | 10 | mV | tt_3v3_27 | 10 | 10 | met on the schematic |
| NW above VDD after EN falls (zero when below) | at most 200 | 0 | mV | tt_3v3_27 | 0 | 0 | met on the schematic |
| Largest NW move at a range change, gain 32 to 8 and back | at most 200 | 450 | mV | ff_3v6_105 | 300 | 450 | missed on the schematic |
| Lowest voltage of the parked group (NW, RA, RB, Q, P, PM) after EN falls | at least -0.3 | 1.1 | V | ss_3v0_m40 | 1.1 | 1.2 | met on the schematic |
| Parked group above VDD after EN falls (zero when below) | at most 300 | 0 | mV | tt_3v3_27 | 0 | 0 | met on the schematic |
| Crossover of the resistor servo loop, both ranges | at least 0.5 | 1 | MHz | tt_3v3_27 | 1 | 1 | met on the schematic |
| Crossover of the PM sink loop, above the servo's highest crossover | at least 1.7 | 2 | MHz | tt_3v3_27 | 2 | 2 | met on the schematic |
| Spread of wake-up time with Q, X and VC started at either rail, gain 32 | at most 0.2 | 0.1 | us | tt_3v3_27 | 0.1 | 0.1 | met on the schematic |
| Wake-up on a supply ramp from 0 with EN tied to VDD, from VDD at 90 % to 1% of final output, gain 8 | at most 5 | 3.6 | us | ss_3v0_105 vcm=1.1 | 2.2 | 3.6 | met on the schematic |
| Wake-up on a supply ramp from 0 with EN tied to VDD, from VDD at 90 % to 1% of final output, gain 32 | at most 5 | 4.2 | us | ss_3v0_105 vcm=1.1 | 2.4 | 4.2 | met on the schematic |
| Largest forward bias of a resistor p+ node (RA, RB, XA, XB, Q, PM) over NW on the 1 and 10 us supply ramps, gain 8 | at most 200 | 120 | mV | ss_3v0_105 vcm=1.4 | 80 | 120 | met on the schematic |
| Largest forward bias of a resistor p+ node (RA, RB, XA, XB, Q, PM) over NW on the 1 and 10 us supply ramps, gain 32 | at most 200 | 130 | mV | ss_3v0_105 vcm=1.4 | 90 | 130 | met on the schematic |
| DC common-mode rejection over 1.1 to 1.4 V, gain 8 | at least 80 | 82 | dB | tt_3v3_27 vcm=1.1 sample 1 | 82 | 89.5 | met on the schematic |
| DC common-mode rejection over 1.1 to 1.4 V, gain 32 | at least 90 | 92 | dB | tt_3v3_27 vcm=1.1 sample 1 | 92 | 99.5 | met on the schematic |
| Common-mode rejection at 1 MHz, gain 8 | at least 60 | 61 | dB | tt_3v3_27 vcm=1.1 sample 1 | 61 | 68.5 | met on the schematic |
| Common-mode rejection at 1 MHz, gain 32 | at least 60 | 55 | dB | tt_3v3_27 vcm=1.1 sample 1 | 55 | 62.5 | missed on the schematic |
| Supply rejection at 1 MHz, gain 8 | at least 40 | 41 | dB | tt_3v3_27 vcm=1.1 sample 1 | 41 | 48.5 | met on the schematic |
| Supply rejection at 1 MHz, gain 32 | at least 50 | 51 | dB | tt_3v3_27 vcm=1.1 sample 1 | 51 | 58.5 | met on the schematic |
