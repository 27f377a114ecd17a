# Planted faults

Each patch is a deliberate slip. The `[[fault]]` entries at the end of the two configurations name it, and the faults check plants it in a copy of the project and reruns the one check or row.

| patch | slip | caught by |
|---|---|---|
| `detector_hold_cap.patch` | I hold capacitor `l=150u` for `l=15u` | `hasquad` spec:detector_step |
| `last_bit_kept.patch` | step to DONE without the last decision | `hasquad` spec:engine_bench |
| `coupling_wrong_end.patch` | XK4 drain on `in` for `qn` | `hq_core` lvs:hq_core |
| `inductor_inner_typo.patch` | inner inductor sections `65p` for `45p`, which opens a gap between the bands in the model | `hasquad` spec:code_overlap |

## Hold capacitor size

step_residue_pct (at most 0.5 %) with the I hold capacitor at three lengths:

| l | tt | ss_cold | ff_hot |
|---|---|---|---|
| 15u (drawn) | 0.33 | 0.41 | 0.36 |
| 30u | 0.53 | 1.10 | 0.40 |
| 150u (fault) | 15.9 | 19.7 | 9.9 |

Twice the size fails at two corners only; the patch takes the stray zero, which fails at all three.

## Running them

`signoff run signoff/hq_core.toml --only faults` takes about 10 s. For hasquad, `--only faults` has no clean spec results to reuse, so it first runs every row of the specification without a fault, the whole-circuit benches included. To try one slip by hand, apply its patch to a scratch copy and run there

    signoff sim signoff/hasquad.toml detector_step     # about 2.5 min on two cores
    benches/engine.sh                                  # prints failures = N
    signoff sim signoff/hasquad.toml model --corner tt # about 3.5 min, code_overlap_mhz
