# Hemla

Hemla is a low-noise amplifier for the 5.15 to 5.35 GHz band on IHP SG13G2, built for the receiver of an industrial wireless sensor node. It is an inductively degenerated cascode that runs from 1.08 to 1.32 V at -40 to 105 C. The input device is sized for simultaneous noise and input match, a constant-gm reference biases it through a cascoded replica mirror and a 20 kohm rppd feed, and an L-match brings the drain tank to 50 ohm. Every testbench holds the die in its package, with the die's ground on four downbonds and Ls on a bond of its own.

```
rfin -|pad+ESD|- Cin - Lg -+- gate - M1 - M2 -+- drain - out_match -|pad+ESD|- rfout
                           |        |   (vcas)  |          (Cs)
                       rppd feed    Ls   Ccas   Ld to vdd -- 1 nH bond wire -- supply
                           |        |     |
                      bias_mirror  lsret -+- own bond to the board
                           ^ ibias
                        cgm_ref (constant gm, start-up)

die's vss (pads, supply decap, substrate) -- four downbonds, 0.2 nH and 0.1 ohm -- board
```

Lg, Ls and Ld are lumped coils with Q = 10 at 5.25 GHz (`models/coil.sp`), with Lg 2.3 nH, Ls 0.5 nH and Ld 2 nH. The pads with the kit's 2 kV ESD diodes (`models/pad.sp`), the 50 ohm ports and the package (`models/package.sp`: the 1 nH, 0.5 ohm supply bond wire and the downbonds from the die's vss to the board) belong to the testbenches. Ls and the cascode gate's bypass Ccas return through the lsret port, which the testbenches tie to the board, so M2's gate and M1's source share one return that the drain current does not cross (`doc/failures/package-ground.rst`).

| Port of `lna` | Use |
|---|---|
| rfin, rfout | RF input and output, 50 ohm, DC blocked on the die |
| vdd | supply, 1.08 to 1.32 V |
| vss | the die's ground and substrate, bonded down to the paddle |
| lsret | return of Ls and Ccas, bonded to the paddle on its own wire |

The core (`lna_core`: the cascode pair, the bias mirror, the vcas stack, Cin and the supply decoupling) is drawn by `layout/lna_core.py` and extracted by signoff, and every testbench simulates the extracted netlist. The reference and the output match are simulated from their schematics, with wire-load estimates.

![The drawn core, 243 by 208 um](doc/lna_core.png)

An analytical model (`hemla/model.py`) rebuilds the noise figure, the input impedance and IIP3 from block simulations of the same netlists at each corner, and its noise figure agrees with the extracted core's within 0.007 dB at every corner (`doc/runs/signoff_hemla.txt`). Its blocks hold the die's vss on the board, because a chain of two-ports has no node to share, so its S21 reads 0.43 dB (schematic) to 0.71 dB (extracted core) above the packaged amplifier's at tt (`doc/failures/model-package-ground.rst`). The [datasheet](doc/datasheet.rst) collects every figure over the corners, with plots, the model's error budget over supply and temperature, and Touchstone files with noise parameters, but it was last written before the package went into the testbenches (commit 4f28c74). `make datasheet` now stops, because the two-tone record on the package has no fitted IIP3 to put beside the model's (pending: datasheet-integration).

M1 and M2 lie side by side in the middle, with the replica mirror and its dummy at M1's end on the left and the vcas stack on the right. Cin is at the lower left, Cbias to the left of the pair and Ccas to its right, with its bottom plate led out below as lsret. The supply decap (eight 5 pF units, six of them behind the rppd snubber) fills the top, and a Metal5 strap left of Rdamp takes the undamped units' bottom plates down to the substrate ring.

## Results

Every figure below comes from `signoff run signoff/hemla.toml`, run on 2026-12-24 (`doc/runs/signoff_hemla.txt`), with lna_core extracted from its layout and cgm_ref and out_match from their schematics. signoff labels such rows "met on the schematic", because two blocks of each bench have no layout yet. The typical column is the tt corner (1.2 V, 27 C). The worst column is the worst of the five corners, or of the 20 mismatch samples where the row has samples.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| S21 across the band | at least 9 dB | 12.18 dB | 11.59 dB | ss_cold |
| NF at 5.25 GHz, 290 K source | at most 4.0 dB | 1.68 dB | 2.13 dB | ss_hot |
| S11 across the band | at most -10 dB | -14.6 dB | -12.2 dB | ff_hot |
| S21 change from -40 to 105 C | at most 2 dB | 0.16 dB | 0.24 dB | ss_hot |
| Supply power (mismatch, 20 samples) | at most 10 mW | 8.23 mW nominal | 8.89 mW | tt sample 10 |
| IIP3 across the band (model) | at least -12 dBm | 11.17 dBm | 7.76 dBm | ss_hot |
| NF at typical (stretch) | at most 3.0 dB | 1.68 dB | | tt |
| S22 across the band (stretch) | at most -10 dB | -15.9 dB | -12.0 dB | ff_hot |
| Tone gain at typical | at least 9 dB | 12.21 dB | | tt |
| Tone gain, every corner | at least 9 dB | 12.21 dB | 11.67 dB | ss_cold |
| Rollett K, 0.1 to 20 GHz | at least 1 | 1.051 | 1.039 | ff_cold |
| Rollett \|Delta\|, 0.1 to 20 GHz | at most 1 | 0.9970 | 0.9971 | ss_hot |
| Supply current after start-up | at least 2.5 mA | 6.86 mA | 4.30 mA | ss_cold |
| Start-up time from the zero-current state | at most 20 us | 0.26 us | 0.32 us | ss_cold |
| Start-up current, mismatch | at least 2.5 mA | | 6.38 mA | tt sample 5 |
| Model NF against transistors | at most 0.3 dB | 0.0023 dB | 0.007 dB | ff_hot |
| S21 against the plan's 11 dB budget (own row) | at least 11 dB | 12.18 dB | 11.59 dB | ss_cold |
| Model NF at 5.25 GHz (own row) | at most 4.0 dB | 1.68 dB | 2.13 dB | ss_hot |
| Edwards and Sinsky's mu, 0.1 to 20 GHz (own row) | at least 1 | 1.00002 | 1.00002 | ff_cold |
| Drain kick, swing at 4 to 5 ns over the first ns (own row) | at most 0.05 | 1.7e-7 | 4.0e-7 | ff_hot |
| Reference loop, return ratio from 1 kHz to 10 GHz (own row) | at most 0.6 | 0.432 | 0.443 | ss_hot |

The package sets the stability margins. mu has its lowest value at 0.1 GHz, where Cs blocks the output and mu is 1/\|S22\|, just above 1 for any passive port. Below a few GHz it stays within 1 % of 1 for the same reason. Above that, the least margin is at the top of the sweep, where K falls to 1.039 (ff_cold) and mu to 1.027 (ss_cold): the input and output pads share the die's vss, so the downbonds couple them (\|S12\| 0.42 to 0.47 at 20 GHz), which pulls K towards 1 from above. With half the downbonds (0.4 nH, 0.2 ohm), K is at least 1.034 and mu at least 1 at every corner (`doc/runs/package_0n4.txt`). The kick testbench rings down by seven orders of magnitude in 4 ns, and reads 0.986 on a copy whose drain tank is made to oscillate (`doc/runs/kick_check.txt`).

The model rows come from the model bench, whose parameters are block simulations of the extracted core at each corner. Its IIP3 reads well above a two-tone transient on the whole amplifier with the extracted core (`python3 -m hemla.twotone`, `doc/runs/twotone.txt`): single points at -25 dBm a tone give 3.4, 1.6 and 2.6 dBm at tt, ss_hot and ss_cold, against the model's 11.2, 7.8 and 9.5 dBm. The five-point fit of `make twotone` stops on its slope check at tt with the package, where IM3 bends near -30 dBm, in both windows tried (-35 to -25 and -30 to -20 dBm). The model holds the drain at AC ground and leaves out M1's nonlinear gate charge (`doc/failures/model-iip3-optimistic.rst`), so design with the two-tone figures. Both meet the row. The textbook input impedance Rg + Rcoil + gm Ls/Cgs + jw(Lg + Ls) + 1/(jw Cgs), with Cgs taken as M1's effective input capacitance inside the cascode (534 fF), reads 73 + j36 ohm looking into Lg at tt, against 42 + j22 ohm simulated and 41 + j23 ohm from the model's block cascade, both on the blocks' ideal ground (`make model`, extracted core, `doc/runs/model_tt.txt`). The textbook line puts all of that capacitance between gate and source, takes gm at DC and leaves out the drain's loading. The design review traces the gap to those three, and the model's form that prints each of them is pending (model-fet-equations).

The nominal supply power (8.23 mW) is from the startup testbench at tt (`doc/runs/startup_corners.txt`, extracted core, 2026-12-24). |Delta| peaks at 0.1 GHz, where Cin and Cs block both ports and S11 and S22 approach 1. The start-up time is taken from a release of the reference from its zero-current state with the supply present, so a start-up that never conducts reads 1000 us (`doc/failures/startup-time-from-ramp.rst`).

`signoff run signoff/lna_core.toml` (`doc/runs/signoff_lna_core.txt`) passes DRC with no errors, matches LVS with Ccas on the new lsret port, extracts the core's wiring capacitance on 50,679 um2, and catches the layout fault. Its one row, NF on the extracted core, reads 2.13 dB worst (ss_hot) against 4.0 dB, but the analog configuration does not count it while cgm_ref and out_match, which its testbench simulates around the core, have no layout.

Only SIGNOFF PASS is signed off. `signoff run signoff/hemla.toml` ends SIGNOFF PASS: every row holds at every corner and all four faults are caught. `signoff run signoff/lna_core.toml` ends SIGNOFF OPEN on its noise row alone, which waits for the drawn layouts of cgm_ref and out_match. `signoff/pending` lists that row, the parts of the plan not built yet (the drawn reference and output match, the core's redraw, the model from the FET's equations, the datasheet for integration, the second band and the enable), and the design targets that are still short, each with its figure and reason: Ropt through Lg, M1's headroom at the hot crossing, the core current's mismatch spread, the replica cascode at the cold crossing, the model's IIP3 against the two-tone run and its S21 on the package.

## Getting started

You need the `signoff` command, which is the project's sign-off tool, ngspice 45, KLayout with its Python support, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy, pytest, the klayout module, matplotlib and scikit-rf (`requirements.txt`). On a fresh machine two commands do all the work:

```
make typ      # installs the Python packages, draws the core, then S-parameters, noise and supply current at tt
make check    # the tests, the layout rules, then signoff on each configuration in signoff/
```

Both install the Python packages of `requirements.txt` with pip first (`make requirements`), as CI does.

`make check` prints `signoff/pending` after the sign-off runs. CI runs `.ci/run`, which installs what is missing and then calls `make check`. Neither the specification nor this amplifier has logic, so there is no logic testbench and no OpenROAD flow.

## Make targets

| Target | What it does |
|---|---|
| `make sizing` | Sweeps M1's width and the core current (up to what the power row's worst mismatch sample allows), fits Fmin, Rn and Zopt through the lossy Lg from .noise at seven source impedances, and prints the width. It then fits the whole amplifier at rfin on the schematic and on the extracted core, and solves Ls and Lg for Zin = 50 ohm through `signoff sim`. |
| `make typ` | Runs the sp, noise and startup testbenches at tt through `signoff sim` and prints their figures (about 40 s). |
| `make corners` | The same at ss_hot, ss_cold, ff_hot and ff_cold, with Rollett K, \|Delta\| and mu and the start-up (about 1 minute). |
| `make sweep-temp` | NF, S21 and S11 in 5 C steps from -40 to 105 C at tt, through `signoff sim --at temp=...`. |
| `make model` | Runs the model bench at tt through `signoff sim`, then reruns its blocks on that netlist and prints the full report: the device block's noise parameters, each block's share of the noise factor, Zin from the equation beside the block cascade and the simulation, IIP3 across the band, and the error budget of NF and S21 at 1.08 and 1.32 V and -40 and 105 C. It writes `build/model/model.json`. |
| `make datasheet` | Runs every testbench and the model at every corner through `signoff sim`, then writes `doc/datasheet.rst`, its plots in `doc/plots/` and a Touchstone file with noise parameters for each corner in `build/touchstone/`. |
| `make twotone` | A two-tone transient on the whole amplifier at tt, ss_hot and ss_cold, five powers each, with the model's IIP3 beside it (about 25 minutes with `JOBS=2`). |
| `make layout` | Draws the core into `build/gds/lna_core.gds` with the kit's PCells and writes its picture to `doc/lna_core.png`. |
| `make rules` | Measures LU.b and the wide-line spacing of Metal1 to Metal5 and TopMetal2 on the drawn core (`layout/rules.py`). |
| `make requirements` | Installs the Python packages of `requirements.txt`; every target that runs Python depends on it. |
| `make test` | pytest on `tests/`. |
| `make check` | `make test`, `make rules`, then `signoff run` on every configuration in `signoff/`. |

`make typ`, `make corners` and `make sweep-temp` simulate exactly what signoff simulates, so lna_core is its extracted netlist there. Each long target says what it runs and about how long it takes. Set `JOBS` to run more simulations at once (default 2). The kick and loop testbenches run only in sign-off, or by name: `signoff sim signoff/hemla.toml kick loop --corner tt`.

More scripts record design runs, and their outputs are in `doc/runs/`:

| Command | What it records |
|---|---|
| `python3 -m hemla.coils` | Lg and Ls for Zin = 50 ohm at 5.25 GHz on the extracted core, then S11, S21 and S22 on both views at every corner |
| `python3 -m hemla.crossings NAME` | Operating points, S-parameters, noise and start-up at a crossing of process, passives, supply and temperature |
| `python3 -m hemla.idle NAME` | The start-up's kick node and XMS1's share of the reference's current once it runs, at a crossing or corner |
| `python3 -m hemla.sizing --zin-study 450` | What caps the largest Re(Zin): each candidate taken out alone at one width |
| `python3 -m hemla.oppoint --corner ss_hot` | Id, Vgs, Vds, Vdsat, gm and gds of every transistor on the schematic |
| `python3 -m hemla.views` | S11, S21 and NF with M1 and M2 in the default and `pre_layout=0` views |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file: `cascode.sp`, `bias_mirror.sp`, `lna_core.sp`, `cgm_ref.sp`, `out_match.sp`, and the top level `lna.sp` |
| `models/` | The coil, pad and package models used by the testbenches |
| `benches/` | ngspice testbenches: `sp`, `noise`, `drift`, `tone`, `startup`, `kick`, and `twotone` outside sign-off; the loop and the model are command benches in `hemla/` |
| `hemla/` | Measurement code (reading ngspice output, S-parameters, Rollett K, NF, tone and two-tone DFT, IIP3, noise-parameter fit), the model (`model.py` with its block decks in `blocks.py` and the noisy two-port algebra in `twoport.py`), the datasheet and Touchstone writers, and the design scripts |
| `layout/` | The core's layout script and the rule script |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet and its plots, the design review table, the recorded runs, the notes on design failures and the picture of the drawn core |
