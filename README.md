# Hemla

Hemla is a low-noise amplifier for the 5.15 to 5.35 GHz band on IHP SG13G2, built for the receiver of an industrial wireless sensor node. It is an inductively degenerated cascode that runs from 1.08 to 1.32 V at -40 to 105 C. The input device is sized for simultaneous noise and input match, a constant-gm reference biases it through a cascoded replica mirror and a 20 kohm rppd feed, and an L-match brings the drain tank to 50 ohm.

```
rfin -|pad+ESD|- Cin - Lg -+- gate - M1 - M2 -+- drain - out_match -|pad+ESD|- rfout
                           |        |   (vcas)  |          (Cs, Cp)
                       rppd feed    Ls          Ld to vdd
                           |        |
                      bias_mirror  vss
                           ^ ibias
                        cgm_ref (constant gm, start-up)
```

Lg, Ls and Ld are lumped coils with Q = 10 at 5.25 GHz (`models/coil.sp`). The pads with the kit's 2 kV ESD diodes (`models/pad.sp`), the 50 ohm ports and the 1 nH, 0.5 ohm supply bond wire belong to the testbenches.

## Results

Every figure below comes from `signoff run signoff/hemla.toml`, run on 2026-12-24 on this checkout, with every block simulated from its schematic (transistors with wire-load estimates, no layout yet). The typical column is the tt corner (1.2 V, 27 C). The worst column is the worst of the five corners, or of the 20 mismatch samples where the row has samples.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| S21 across the band | at least 9 dB | 13.39 dB | 12.31 dB | ss_hot |
| NF at 5.25 GHz, 290 K source | at most 4.0 dB | 1.68 dB | 2.21 dB | ss_hot |
| S11 across the band | at most -10 dB | -29.8 dB | -24.0 dB | ss_hot |
| S21 change from -40 to 105 C | at most 2 dB | 0.31 dB | 0.39 dB | ff_hot |
| Supply power (mismatch, 20 samples) | at most 10 mW | 7.33 mW nominal | 8.50 mW | tt sample 6 |
| IIP3 (model) | at least -12 dBm | not built | | |
| NF at typical (stretch) | at most 3.0 dB | 1.68 dB | | tt |
| S22 across the band (stretch) | at most -10 dB | -15.8 dB | -10.6 dB | ss_cold |
| Tone gain at typical | at least 9 dB | 13.45 dB | | tt |
| Tone gain, every corner | at least 9 dB | 13.45 dB | 12.43 dB | ss_hot |
| Rollett K, 0.1 to 20 GHz | at least 1 | 2.40 | 2.09 | ff_hot |
| Rollett \|Delta\|, 0.1 to 20 GHz | at most 1 | 0.9970 | 0.9971 | ss_hot |
| Supply current after start-up | at least 2.5 mA | 6.11 mA | 4.08 mA | ss_cold |
| Start-up time on a 10 us ramp | at most 20 us | 9.43 us | 9.53 us | ss_cold |
| Start-up current, mismatch | at least 2.5 mA | | 5.50 mA | tt sample 20 |
| Model NF against transistors | at most 0.3 dB | not built | | |
| S21 against the plan's 11 dB budget (own row) | at least 11 dB | 13.39 dB | 12.31 dB | ss_hot |

The nominal supply power (7.33 mW) is from `signoff sim signoff/hemla.toml startup --corner tt --samples 0` on the same day. |Delta| peaks at 0.1 GHz, where Cin and Cs block both ports and S11 and S22 approach 1.

Only SIGNOFF PASS is signed off. The last line of `signoff run` is SIGNOFF OPEN today, because the rows and parts listed in `signoff/pending` are not built or not met yet: the model with its IIP3 and agreement rows, the drawn core, and the design targets recorded there.

## Getting started

You need the `signoff` command, which is the project's sign-off tool, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy and pytest (`requirements.txt`). On a fresh machine two commands do all the work:

```
make typ      # S-parameters, noise and supply current of the whole amplifier at tt
make check    # the tests of hemla/, then signoff on each configuration in signoff/
```

`make check` prints `signoff/pending` after the sign-off runs. CI runs `.ci/run`, which installs what is missing and then calls `make check`.

## Make targets

| Target | What it does |
|---|---|
| `make sizing` | Sweeps M1's width at the fixed 6.0 mA core current, fits Fmin, Rn and Zopt through the lossy Lg from .noise at seven source impedances, and prints the width. Then it solves Ls and Lg for Zin = 50 ohm in the whole amplifier. |
| `make typ` | Runs the sp, noise and startup testbenches at tt and prints their figures. |
| `make corners` | The same at ss_hot, ss_cold, ff_hot and ff_cold, with Rollett K and \|Delta\| and the start-up. |
| `make sweep-temp` | NF and S21 in 5 C steps from -40 to 105 C at tt. |
| `make test` | pytest on `tests/`. |
| `make check` | `make test`, then `signoff run` on every configuration in `signoff/`. |

Two more scripts record design runs: `python3 -m hemla.views` compares the default and `pre_layout=0` views of M1 and M2, and `python3 -m hemla.oppoint --corner ss_hot` prints Vds and Vdsat of every transistor. Their recorded outputs are in `doc/runs/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file: `cascode.sp`, `bias_mirror.sp`, `lna_core.sp`, `cgm_ref.sp`, `out_match.sp`, and the top level `lna.sp` |
| `models/` | The coil and pad models used by the testbenches |
| `benches/` | ngspice testbenches: `sp`, `noise`, `drift`, `tone`, `startup` |
| `hemla/` | Measurement code (reading ngspice output, S-parameters, Rollett K, NF, tone DFT, IIP3, noise-parameter fit) and the design scripts |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The design review table, the recorded runs and the notes on design failures |
