# Design failures

Each failure met while designing, with its cause and the fix that went in.

## Floating top plate drifted 65 uV/us in simulation
The top plate VX, held floating after the top switch opened, fell by about 65 uV each microsecond at typical with every driver static (a 1.1 mV error over a conversion). Ideal capacitors in place of the kit's cap_cmim showed no drift, and the current through the top switch was a few pA. The cause is ngspice's gmin of 1e-12 S, which the simulator places across each of the 1024 MIM units and which leaks the floating node by about 0.4 nA. The sign-off configuration sets `gmin=1e-15` in its spice options, after which the same hold drifted by the top switch's own leakage only (+12 uV/us at typical).

## Parameter names clashed with the kit's model
A bench with `.param ln=... lp=... wn=... wp=...` stopped with "Undefined parameter [l]" inside the sg13_lv model cards, because the model expressions use these names. Bench parameters now carry a prefix.

## Two Icarus models in one ngspice run
The photodiode bench first modelled its column multiplexer as a second Verilog module under d_cosim. ngspice's ivlng runs one Icarus simulation per process, and the second instance reported "This VVP simulation has already run and can not be reused". The column counter is now a ripple counter of XSPICE toggle flip-flops.

## Controller counted every clock edge twice
With an adc_bridge of in_low = 0.3 V and in_high = 0.9 V, the bridge gives an unknown level between the thresholds, and Icarus took 0 to x and x to 1 as two rising edges, so the top switch opened after 17 clocks instead of 34. Every bridge into the controller now has equal thresholds at half of VDDD.

## A 34-bit port hung the co-simulation
ivlng carries at most 32 bits in one port, and ngspice hung at the first output change of a 34-bit vector. The d_cosim wrapper declares the code (10 bits) as a port of its own ahead of the other 24 outputs, which d_cosim then reads as one vector.
