# Sense amplifier offset study

## Purpose

At its first sizes the sense amplifier missed the offset rows at ff_hot on the schematic. This study finds which devices set the offset and proposes a sizing. Its proposal, variant L, was taken into the cells afterwards, and the extracted amplifier then met both rows at the five corners over 40 samples (README, section 4). All runs are on the schematic with VDD 0.9 V and inputs at the read's common mode, VDD - 0.141 V. No code was changed.

## What was run

The baseline was run through the sign-off tool.

    make kitcheck sizing netlists benches
    signoff sim signoff/column.toml offset --schematic --corner ff_hot,tt --samples 20 -j 3 --out FOLDER

FOLDER was a scratch folder outside the repository.

Everything else was run by a scratch runner in a folder outside the repository, which is not committed. It takes the rendered offset deck from that run, puts a cells.spice written for the study beside it together with the kit's .spiceinit, and runs ngspice with one thread, three runs at a time. Mismatch runs use the corner's `mos_*_mismatch` library with `.option seed=N` for sample N, as the tool does. Nominal runs use the plain `mos_*` library. The runner was checked against the tool. At ff_hot, seed 1 gave 9.5 mV and the 20 baseline samples gave mean +4.83 mV and sigma 16.10 mV, the same as the tool gave. Offsets were read with `phabit.offset.analyse`.

## Referral gains

A DC source of +10 mV and then -10 mV was put in series with the gates of one side of a pair. The offset was measured in nominal runs, and the gain is the change in offset over the 20 mV change in the shift. The bench resolves 0.25 mV, so gains are good to about 0.01. The baseline sizes were used (input fingers 4 x 0.75/0.40, latch 1.0/0.50, reset 0.5/0.13, tail 2 x 1.0/0.13).

| Device (one side) | ff_hot | tt | ss_cold |
|---|---|---|---|
| Input pair, INP fingers | (bench fault, see below) | 1.00 | (bench fault) |
| Latch NMOS, xn_p | 1.61 | 1.18 | 0.76 |
| Latch PMOS, xp_p | 0.16 | 0.07 | 0.04 |
| Reset PMOS on DP | 0.01 | 0.01 | 0.01 |
| Reset PMOS on OUTP | 0.01 | 0.01 | 0.01 |
| Output inverter NMOS | 0.04 | 0.01 | 0.02 |

Every nominal run gave an offset of 0.0 mV. The latch NMOS refers to the input with a gain above one at tt and ff_hot, not 0.5 as phabit/sizing.py assumes. Its threshold sits directly in series with DP and DN once it turns on. The input pair amplifies DP - DN by only about 1 / 1.6 before that happens, because the tail current is large and the input pair runs at a high overdrive. The gain is worst at ff_hot, where the NMOS threshold is lowest.

These gains belong to the baseline sizes. make resize now measures the gains of the drawn amplifier in the same way (README, section "Referral gains"), and after variant L the latch NMOS gives 0.58 at tt and 0.92 at ff_hot.

With the kit's coefficients (NMOS 3.9 mV um, PMOS 2.2 mV um), the baseline pair sigmas of threshold difference are 5.0 mV for the input pair, 7.8 mV for the latch NMOS and 4.4 mV for the latch PMOS. Weighted by the gains, these give 13.5 mV at ff_hot, of which 12.5 mV comes from the latch NMOS. The remainder of the 16.1 mV measured probably comes, though this was not measured, from the kit's mobility, width and length mismatch (factuo, dw and dl in sg13g2_moslv_mismatch.lib), which phabit/kit.py does not read. The dw and dl terms are absolute, 4 nm and 2 nm, so they do not shrink with area.

## Variants

All variants are 20 samples. Each column reuses seeds 1 to 20 on the same netlist structure, so the variants can be compared with less scatter than their own spread of roughly 16 percent. Sizes not named are the baseline. Tail width is per finger, two fingers.

| Variant | ff_hot sigma, mean (mV) | tt sigma | ss_cold sigma, failed samples |
|---|---|---|---|
| Baseline | 16.10, +4.8 | | 8.78, 2 failed |
| A: input 1.84/0.40 | 13.73, +4.6 | | 5.11, 11 failed |
| B: A with tail 0.5 | 10.43, +3.4 | 7.47, +2.4 | 5.10, 10 failed |
| C: input 1.84/0.30 | 13.85, +4.6 | | |
| D: input 1.84/0.60 | 12.50, +4.9 (1 failed) | | |
| E: A with latch length 0.30 | 12.94, +4.3 | | |
| F: A with latch n 1.12, p 0.60 | 12.44, +4.1 | | |
| G: A with sense_amp length 0.195 | all 20 failed | | |
| H: A with tail 0.3 | 8.64, +2.7 | | 5.02, 4 failed |
| I: B with input length 0.60 | 9.97, +3.2 | | |
| J: B with latch n 1.12, p 0.60 | 9.45, +3.0 | | 4.87, 2 failed |
| K: baseline with tail 0.5 | 12.94, +3.7 | | |
| L: B with reset 1.0 | 9.36, +3.0 | | 4.75, 2 failed |

A failed sample is one where a fine ramp trips at its first strobe, which offset.py reports as "did not trip within 4.0 mV of the coarse trip". It is a history effect. The coarse ramp reaches the trip input from a strobe that went the other way, whereas the first fine strobe follows the leading strobe at the same input. At ss_cold the decision then differs by more than one coarse step. The baseline already shows it in 2 of 20 samples at ss_cold and in 1 of 20 at tt (sample 11). The wider input pair makes it much worse, presumably because DP and DN carry 2.5 times the capacitance while the reset PMOS stays at 0.5/0.13 for a reset of 0.95 ns. Variant G weakens the reset devices and fails in every sample at ff_hot. The same fault shows up for an offset that lies exactly on the coarse grid, as in the input-pair gain runs with a +10 mV shift.

## Findings

The offset is set by the latch NMOS, through the small gain of the input pair ahead of it. Lowering the tail current pays far more than growing the input pair, because it lowers the input pair's overdrive and so raises that gain. Halving the tail alone took ff_hot from 16.1 to 12.9 mV, and together with 1.84 um input fingers to 10.4 mV. A shorter input length did not help, and a longer one helped a little. Raising the latch NMOS to 1.12 um with the latch PMOS cut to 0.60 um gained about 1 mV. The PMOS gain is small, so the smaller PMOS costs little mismatch and lightens OUTP and OUTN. The DP and DN reset devices must stay, since without them the input pair has no integration phase and the latch NMOS would be referred with a still larger gain.

## Proposal

Variant L is proposed. The input pair gets 1.84/0.40 um fingers (InputPair finger_width 1.84), the tail 2 x 0.5/0.13 (SenseAmp tail_finger 0.5) and the four reset PMOS 1.0/0.13 (SenseAmp reset_width 1.0). The latch stays at 1.0/0.50. It gave 9.36 mV at ff_hot with mean plus 3 sigma at +31.0 mV, and 4.75 mV at ss_cold. The wider reset devices bring the ss_cold failures back to the baseline's 2 of 20, against 10 of 20 without them. L was not run at tt, where B, which differs only in the reset width, gave 7.47 mV. Variant J's latch (n 1.12, p 0.60) may be added for about 1 mV more but was not tried together with the wider reset.

The history effect at ss_cold remains in 2 of 20 samples even at the baseline sizes. It should be settled in the bench or the reset timing before the rows are judged with 40 samples.

The proposal has not been run through the sign-off tool, nor at ss_hot and ff_cold, nor after extraction. A larger input pair and a longer latch also change the layout, whose fit was not checked.

## Wiring after extraction

The proposal above was measured on the schematic. Once drawn and extracted, the amplifier's sigma rose well above the schematic's at the same sizes. These runs looked for the cause.

| Run (40 samples, 2026-12-24) | tt sigma (mV) | ff_hot sigma (mV) |
|---|---|---|
| Schematic, `signoff sim signoff/column.toml offset --schematic --corner tt,ff_hot --samples 40` | 6.09 | 8.67 |
| Schematic with pre_layout=0 on every device, as the extraction sets it (a copy of the netlists in a scratch folder, same command) | 6.30 | 9.05 |
| Extracted, SP and OUTP side by side on Metal2 (the signoff run of the day) | 10.57 | 13.32 |

The samples of the schematic and of the extraction are not the same draws: the offsets of equal seeds had a correlation of 0.02, because the draws reach the devices in another order. Only the spreads compare. The model's shorter effective length after layout (pre_layout=0) explains little.

The remaining runs used the 40 tt decks of the signoff run (seeds 1 to 40), each with the amplifier's netlist swapped, in a scratch runner that copied the kit's .spiceinit beside the deck and ran ngspice on one thread. Offsets were read with benches/offset_post.py. Within this set the draws are equal, since the devices and their order are.

| Netlist of the amplifier | tt sigma (mV) |
|---|---|
| Capacitance-only extraction (`parasitics = "c"` for sense_amp in a copy of the configuration) | 9.85 |
| The same without any capacitor | 6.58 |
| Without DP to OUTP and DN to OUTN (2.6 fF each) | 6.59 |
| With those two at half their value | 7.88 |
| With those two at a quarter | 7.14 |
| Without OUTP to OUTN (1.49 fF) | 8.72 |
| Without DP and DN to TAIL | 10.08 |
| Without DP and DN to VDD and VSS | 10.71 |
| Without OUTP and OUTN to VDD and VSS | 11.86 |

The coupling between DP and OUTP, across each latch NMOS from source to drain, made the whole difference, about 1.25 mV of sigma at tt for each fF. How it acts was not measured; a likely path is that the falling DP drags OUTP down with it while the input pair integrates, so the latch NMOS conducts sooner and its threshold mismatch is referred to the input with more gain. Capacitance to the rails on OUTP and OUTN lowers the sigma.

In the layout, the latch pair's SP line ran on Metal2 0.21 um beside OUTP over the cell's full height of 9.79 um, which gave 2.3 fF in the latch pair's own extraction, and the amplifier added 0.3 fF, where DP and OUTP also ran side by side on Metal2 outside the latch pair. SP and SN now run on Metal3 over the latch pair, reached from each NMOS source row by stacked vias, with one Metal2 piece joining each source row to the far row beside it, and DP runs on Metal3 in the amplifier from the reset PMOS to the jog over to the input pair. The coupling fell to 0.96 fF a side, and `signoff sim signoff/column.toml offset --samples 40` on the extracted amplifier then gave:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Sigma before (mV) | 10.57 | 9.19 | 11.45 | 9.56 | 13.32 |
| Sigma after (mV) | 7.67 | 5.75 | 8.29 | 7.02 | 10.76 |
| Mean plus 3 sigma after (mV) | 24.2 | 18.4 | 26.2 | 22.1 | 33.6 |

The remaining 0.96 fF comes from the source rows' Metal1 passing under OUTP, from the Metal2 pieces of SP beside OUTP over the NMOS column and from Metal3 over the edge of OUTP; these were not separated. The amplifier's sigma at tt, 7.67 mV, is now under the sizing target of 8 mV. The offset equation predicted 5.2 mV with estimated transconductance ratios, and predicts 5.62 mV with the referral gains that make resize now measures on the schematic (README, section "Referral gains").

## Three resolutions

The single ramp above (4 mV a strobe over plus and minus 250 mV, then 0.25 mV fine ramps over plus and minus 4 mV about the coarse trip) took about 95 strobes a run and 6.8 to 8.5 CPU seconds, against the bench's budget of 3. It was replaced by the ramp in three resolutions of the architecture (section 5): 16 mV from -128 mV, 2 mV across the coarse step that tripped, and 0.25 mV up and then down about the medium trip (README, section 4).

Both decks were run on the extracted amplifier at the five corners with 8 samples each and the same seeds. The single ramp ran from the committed deck of git commit b1d662a, checked out in a scratch folder with `git worktree add --detach`, built there with `make netlists layout benches` and run with `signoff sim signoff/column.toml offset --samples 8 -j 3 --out build/compare_single`. The new deck ran with the same command in this checkout, with `--out build/scratch/compare_new2`. Of the 40 offsets, 37 were equal and three differed by 0.125 mV, half a fine step (tt sample 4 by +0.125 mV, ff_cold samples 1 and 7 by -0.125 mV, new less old), over offsets from -14.875 to 13.125 mV. The difference was taken from the two runs' post.log files by a scratch script, and no run of either deck was lost. The plan's own fine ramps (the rising one from 2 mV below the middle of the medium step, the falling one from two fine steps above the rising trip), run the same way into build/scratch/compare_new, gave four differences of 0.125 mV, the same three and ff_cold sample 8.

On the way, three of 40 runs of an earlier version of the new deck were lost, and a 200-sample run lost one more. The causes and their mends are in the design review (Design review of the charge-share read column, section 5): the decision was read before the leading strobe's reset, and a leading strobe at the ramp's first input from the operating point could decide the wrong way and carry that decision into the first counted strobe. The first-strobe failures in "Variants" above, there called a history effect, fit the second of these, but the variants were not run again on the present bench.

The referral study (README, section "Referral gains") found one more way to lose a falling trip. On the schematic at ss_cold, with the gates of the OUTP latch NMOS shifted by 9 mV, the rising fine ramp tripped at 3.25 mV, and the falling ramp, started at 3.75 mV, went low on its first strobe. The same deck with the falling ramp started 1 mV above the rising trip placed the falling trip at 3.25 mV, and started 2 mV above, at 3.75 mV (copies of the run folder in a scratch folder, ngspice on one thread). Near balance at ss_cold the decision at one input so depends by about 0.5 mV on the strobes before it. The falling ramp of the plan, started two fine steps above the rising trip, places a falling trip at most 0.25 mV above the rising one, so a sample that shows this prints 250 mV and fails its rows, though its hysteresis may lie within the 1 mV of sa_hysteresis. The signoff run of 2026-12-24 on that plan showed the same on the extracted amplifier: 3 of its 200 clean runs placed the falling trip 0.25 mV above the rising one, and 2 of the 200 half-width runs lost it on the first strobe. The falling ramp now starts three fine steps above the rising trip, and the rising one 1.75 mV rather than 2 mV below the middle of the medium step, where 1.0 mV had been spare (README, section "Offset bench"). A decision that moves the other way by more than 0.5 mV is still lost as 250 mV, a failure and not a false pass. The referral study shifts the latch NMOS by 12 mV, which placed both trips at ss_cold on either plan.

With the neighbour's global pair drawn over the amplifier as a feedthrough, the extracted netlist and so the draws changed, and 2 of 200 runs of `signoff sim signoff/column.toml offset --samples 40` lost the falling trip on its first strobe (ss_cold sample 15 and ff_cold sample 13). In ff_cold sample 13 the rising trip was 20.75 mV, the falling ramp's first strobe at 21.5 mV went low, and a falling ramp started 1 mV above the rising trip went high at 21.5 mV as its second strobe and tripped at 20.5 mV. In ss_cold sample 15 the strobe at 0.5 mV went low both as the first and as the second strobe of a falling ramp, while the rising ramp had gone high at -0.25 mV. A fine ramp that cannot place its trip is now run once more, wider (README, section "Offset bench"), and both runs were placed so, with a hysteresis of 0.25 and 0.75 mV.

With the wide ramps in place, the fine ramps were set for cost rather than for the first strobe. The falling ramp is back at the plan's two fine steps above the rising trip, and the rising ramp starts 1.25 mV below the middle of the medium step, where the lowest rising trip of the 200 clean runs with the feedthrough lay 1.0 mV below it. That saves three strobes a run against the deck before, and a ramp that starts past its trip costs about 12 more strobes in its wide ramp. The decision is also read in a window at the end of each evaluation (README, section "Offset bench").
