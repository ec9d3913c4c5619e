# DAC bench load

The DAC bench first held the gain stage's tail at VCC - 1.45 V at every corner. The real tail sits one VBE under node 1, so it moves with temperature and supply, and it is lowest when cold, where the DAC's output cascodes have the least headroom. An ideal source at a fixed drop hid that.

The bench now solves a whole klobiquad on the 20 MHz range at code 0 (code 32 at first, see below) with its input at VCC - 0.95 V and the specified load, and holds the DAC's output at that filter's ITAIL voltage through a DC source and the 0 V sense source. The held voltage thus follows the corner, the supply, the temperature and the mismatch sample of the run. Across the codes the real tail rises by up to VT ln 1.25 (6 mV at 27 C) over the held one, which the cascoded output does not notice. The bench prints the held voltage as tail_v.

Schematic, `signoff sim signoff/klobiquad.toml dac --samples 0 -j 2` on the cells of commit 0f25feb, working tree of 2026-12-24:

| Corner | tail_v | VCC - tail_v | step_pct |
|---|---|---|---|
| tt | 1.879 V | 1.421 V | 0.3967 % |
| slow_cold | 1.415 V | 1.585 V | 0.3968 % |
| fast_hot | 2.329 V | 1.271 V | 0.3967 % |

On the working tree later the same day, with the change of the core and the DAC under way (cells as saved at 03:46 UTC), the held tail was 1.897, 1.428 and 2.350 V and step_pct 0.3967, 0.3968 and 0.3967 %.

At slow_cold the tail sits 0.135 V under the old fixed level, as the review expected, and the largest step does not change in the fourth digit. The run takes about 60 s a corner against 24 s before, because the whole filter is solved beside the DAC.

Under mismatch (ten samples at tt, cells of commit 0f25feb) the largest step was 0.3994 to 0.4163 %. With tests/faults/dac_msb_half.patch applied, `signoff run signoff/klobiquad.toml --only faults` on the same cells failed dac_step at 5.30 % at all three corners. That run's second part, which runs every row on the clean copy, was stopped before it ended.

## The reference filter oscillated

In the clean-clone run of commit e157496 the DAC run of mismatch sample 7 at tt took 1026 s against about 110 s for the others, with 76,638 time points against about 10,000, and gave the largest step under mismatch, 0.426 %. The reference filter beside the DAC ran at code 32, where the loop gain of that sample is above 1. A rerun of the sample's first 20 us showed a 48 mV peak-to-peak oscillation on the reference's output and 4.4 mV of ripple on the held tail. The reference now runs at code 0, whose loop gain is the lowest. It also moves the sample's long run out of CI. `signoff sim signoff/klobiquad.toml dac --corner tt --samples 10 -j 8` then gave dac_step 0.3967 % at tt (tail 1.899 V) and 0.3990 to 0.4100 % over the ten samples, sample 7 0.4019 %, in 4 minutes.

## The reference filter solved apart

At first the filter ran beside the DAC through the whole 136 us transient and its tail voltage was copied by a VCVS. That filter took about three quarters of the bench's time. The tt deck of the clean-clone run of commit 8a956df, rerun by hand with plain ngspice on one core, took 220 s, and the operating point and staircase of the new bench take 68 s (`signoff sim signoff/klobiquad.toml dac --corner tt --samples 0` on two cores, 2026-12-25). Both gave a tail of 1.8993 V and a step_pct of 0.45444 and 0.45445 %, since the filter's tail is static within a code.
