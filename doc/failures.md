# Design failures

Each entry gives what failed, its cause and the fix. Runs are schematic unless they say otherwise.

## DAC weights read 2 to 13 percent low in the first weights bench

The bit-8 bottom plate had reached only half of vref 3 ns after its driver was released (`signoff sim signoff/aresma.toml weights --corner tt`, first version of the bench). The PMOS drivers were 2 um for bit 8 down to 0.3 um, sized like pull-ups of a logic gate, but they see only 0.9 V of drive from vref and restore up to 1.6 pF of bottom plate in the track phase. Their time constant was near 4 ns, so a bottom plate dropped in one conversion was still about 0.6 LSB short of vref when the next sample was taken. The PMOS widths now follow the NMOS widths (8 um for bit 8, binary down to 0.5 um), which gives a time constant near 1 ns and settling to 0.05 LSB within 20 ns of track. The bench also waits 10 ns per bit instead of 5 ns.

## Weights bench pushed the top plate below ground

Dropping the 256-unit bit from a 0.45 V top plate took the plate to -0.06 V, where the off sampling switch conducted and the plate lost charge, so the bit read 574 LSB instead of about 505. The bench now tracks with every bottom plate grounded and raises one bit at a time, so the top plate moves up from 0.45 V and stays inside the supply.

## Operating point of the array bench failed in AC

An AC analysis of the array with both bootstrapped switches attached had no valid operating point, because the boost capacitor's nodes and the top plates are set only by charge. The weights are now measured as top-plate steps in a transient that starts from a track phase.
