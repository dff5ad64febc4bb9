# Worst-case distance

The `wcd` package measures how far each specification figure sits from its bound in units of local mismatch. At each corner a bench figure f is linearised over the kit's local mismatch parameters, each taken as a standard normal variable s. The gradient g is found by finite differences, one parameter at a time, and the signed worst-case distance is

    beta = (f0 - fb) / |g|   for a lower bound (f >= fb)
    beta = (fb - f0) / |g|   for an upper bound (f <= fb)

A positive beta means the nominal circuit meets the bound. Phi(beta) is the geometric yield partition of that bound, and the worst-case point is the point on the linearised bound that lies nearest to the nominal one. The corner with the smallest beta is the worst corner, and the largest gradient terms name the devices that you should resize first. The method follows "Analog Design Centering and Sizing" (H. Graeb), sections 5.3, 6.3.7 to 6.3.9 and 7.2.1. The Monte Carlo standard error follows section 6.1.3.

## Mismatch parameters

The bench and the cells it instantiates are walked down to every kit device, and each device contributes the parameters below. Every sigma is evaluated at run time from the kit's own mismatch expression at the chosen corner, so it matches what the kit's Monte Carlo would draw.

| Device | Quantity | Sigma | Moved with |
|---|---|---|---|
| nfet_01v8, pfet_01v8 and their lvt and hvt variants | vth | sw_mm_vth0 / sqrt(W·L·mult) V | `delvto` of the inner BSIM4 instance, added to its nominal value |
| res_high_po | body, head | relative, from the kit's body and head sheet resistance terms | `scale` of the inner `rbody` and `rhead` |
| res_xhigh_po | body, head | relative, as above | `m` of the body B source (set to 1/(1+x)), `scale` of both end resistors |
| cap_mim_m3_1 | area | sw_mm_cmim / sqrt(wc·lc·mult), with the kit's grown wc and lc | `capacitance` of the inner capacitor |

Note that the kit multiplies the nfet_01v8 term by a geometry factor, which is about 1.06 for a 4/2 device and 1.35 for a 1/1 device. The resistor heads carry their own mismatch term in the kit (sw_mm_res_generic_po_head / sqrt(w·mult)), which can be a third of the body term on a narrow resistor, so they are kept as separate parameters. Junction capacitances and global process parameters are never moved.

A device path is the ngspice hierarchy, lower case (xdut.xgain.xm1). Any kit device without a rule, a subcircuit that is not defined, or `m=` on one of the project's own subcircuits stops the analysis.

## Running an analysis

You run one figure of one bench from the project's root:

    python3 -m wcd run --bench benches/burst.spice --figure margin_mv --min 0 \
        --corners tt,ss_cold,ff_hot --jobs 2 --out wcd/results/burst.json

The corners come from `signoff/homingwake.limits.toml`. The cells are found in `cells/*.spice` by the subcircuits that the bench needs, and a bench may `.include $ROOT/cells/hw_rx.spice` for a level above the leaf cells. Use `--cells` to name other files, `--exclude 'xload*'` to leave bench fixtures out, `--central` for central differences, and `--step` to change the step from one sigma.

Every run is a separate ngspice process in its own folder under `build/wcd/<bench>.<figure>/<corner>/`, with the same header, seed, temperature, supply and `.spiceinit` that signoff uses. The `alter` lines are placed right after `.control`, and each altered value is read back after the alter and again at `.endc`. A crash, an ngspice error, a wall limit (`--timeout`), a missing or garbled figure, or a value that changed during the bench stops the analysis with the run's log named.

`python3 -m wcd table FILE...` writes the RST table of any result files, `python3 -m wcd.direction FILE` walks a one-corner result along -g/|g|, and `python3 -m wcd yield --passes 19 --samples 20 --beta 1.5` gives the Monte Carlo yield with its standard error sqrt(Y(1-Y)/N) beside Phi(beta).

## Make targets

`wcd/wcd.mk` is included by the top Makefile.

| Target | Action |
|---|---|
| `make wcd-test` | runs `pytest tests/wcd` |
| `make wcd` | runs every line of `wcd/runs.txt` and writes `WCD_TABLE` (default `wcd/results/wcd_table.rst`) |
| `make wcd-mc` | runs the burst margin's distance analysis at `MC_AMP` and `MC_SAMPLES` Monte Carlo samples at `MC_CORNER`, and writes their comparison to wcd/results/mc |
| `make wcd-direction` | runs the bench with every parameter moved together along the worst-case direction of that analysis, and writes the figure against its linear prediction |

Each line of `wcd/runs.txt` holds a bench, a figure, a bound (`min=X` or `max=X`), a comma-separated corner list and, optionally, cell files. `WCD_JOBS` sets the number of ngspice runs at once (default 2).

## Writing a bench for the analysis

The figure must be continuous. A count such as `bits_ok` has no gradient and is rejected, so print `margin_mv` beside it. `echo "name = $&var"` keeps six significant digits, which can hide a small gradient on a large value. The analysis warns when the printed digits allow more than 1 % error in |g|, and you should then use `print` with `numdgt=10` or print the figure relative to a reference.

Never call `reset` in the bench, because it reloads the circuit and drops every alter. The read-back at `.endc` catches this and fails the run.

## Results

Each result file records the command that made it and, for every corner, the following fields.

| Field | Content |
|---|---|
| `nominal`, `nominal_figures` | f0 and every other figure of the nominal run |
| `norm`, `norm_rounding` | \|g\| and the error that the printed digits allow in it |
| `beta`, `yield_partition` | the signed distance and Phi(beta) |
| `largest` | the three largest terms, with their share of \|g\|² |
| `parameters` | name, path, device, geometry, sigma, perturbed value, gradient, worst-case point and beta gradient of each parameter |

The table reader recomputes beta from the stored gradient and rejects a file whose numbers disagree, are not finite, or hold no corner.
