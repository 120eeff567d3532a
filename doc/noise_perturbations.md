# Noise under small perturbations

This file is written by `doc/make_noise_perturbations.py` (`make noise-perturbations`). Each case is the model bench (`signoff sim signoff/satreg.toml model --corner tt --schematic`) on a copy of the project with one edit, and the figure is its output noise from 10 Hz to 100 kHz at 1 uA.

| Case | Noise rms (uV) | Change from as drawn |
|---|---|---|
| as drawn | 159.5812 | +0.0000% |
| XCFF 7.07u by 7u | 159.5823 | +0.0007% |
| XCFF 7.07u by 7.07u | 159.5833 | +0.0013% |
| XCFF 6.93u by 7u | 159.5802 | -0.0007% |
| reltol 1e-5 | 159.5812 | +0.0000% |

The cases span 0.0020% of the figure as drawn.
