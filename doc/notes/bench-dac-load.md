# DAC bench load

The DAC bench first held the gain stage's tail at VCC - 1.45 V at every corner. The real tail sits one VBE under node 1, so it moves with temperature and supply, and it is lowest when cold, where the DAC's output cascodes have the least headroom. An ideal source at a fixed drop hid that.

The bench now runs a whole klobiquad beside the DAC under test, on the 20 MHz range at code 32 with its input at VCC - 0.95 V and the specified load, and holds the DAC's output at that filter's ITAIL voltage through a voltage-controlled source and the 0 V sense source. The held voltage thus follows the corner, the supply, the temperature and the mismatch sample of the run. Across the codes the real tail moves by VT ln 1.25 (6 mV at 27 C) more than the held one, which the cascoded output does not notice. The bench prints the held voltage as tail_v.

Schematic, `signoff sim signoff/klobiquad.toml dac --samples 0 -j 2` on the cells of commit 0f25feb, working tree of 2026-12-24:

| Corner | tail_v | VCC - tail_v | step_pct |
|---|---|---|---|
| tt | 1.879 V | 1.421 V | 0.3967 % |
| slow_cold | 1.415 V | 1.585 V | 0.3968 % |
| fast_hot | 2.329 V | 1.271 V | 0.3967 % |

On the working tree later the same day, with the change of the core and the DAC under way (cells as saved at 03:46 UTC), the held tail was 1.897, 1.428 and 2.350 V and step_pct 0.3967, 0.3968 and 0.3967 %.

At slow_cold the tail sits 0.135 V under the old fixed level, as the review expected, and the largest step does not change in the fourth digit. The run takes about 60 s a corner against 24 s before, because the whole filter is solved beside the DAC.

Under mismatch (ten samples at tt, cells of commit 0f25feb) the largest step was 0.3994 to 0.4163 %. With tests/faults/dac_msb_half.patch applied, `signoff run signoff/klobiquad.toml --only faults` on the same cells failed dac_step at 5.30 % at all three corners. That run's second part, which runs every row on the clean copy, was stopped before it ended.
