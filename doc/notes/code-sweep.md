# Cutoff against code

The cutoff rises at every code step from 220 kHz at code 0 to 27.6 MHz at
full code. The shape at twice the cutoff sags at the middle codes, to 16.0
dB at codes 63 and 64 against 19.7 dB at code 0 and 17.8 dB at code 127.
That sag is review finding M4. The node capacitors are pre-distorted for
the lag of the full code, and at the middle codes the cell's lag is
smaller. The locked row judges only the end codes, so code 64 stays 1 dB
above the row's 15 dB, with no margin to spare once the corners move it.

Run: `make code-sweep` (the ac bench at tt through `signoff sim`, then
benches/code_sweep.py), first-cut filter, schematic.

| code | fc | attenuation at 2 fc | peak | dc gain |
|---:|---:|---:|---:|---:|
| 0 | 220.0 kHz | 19.66 dB | 0.044 dB | -1.83 dB |
| 1 | 403.3 kHz | 19.59 dB | 0.045 dB | -1.90 dB |
| 3 | 730.3 kHz | 19.47 dB | 0.035 dB | -1.96 dB |
| 7 | 1.319 MHz | 19.30 dB | 0.020 dB | -2.02 dB |
| 15 | 2.406 MHz | 19.00 dB | 0.003 dB | -2.05 dB |
| 31 | 4.515 MHz | 18.26 dB | 0 dB | -2.06 dB |
| 63 | 9.00 MHz | 16.06 dB | 0 dB | -2.11 dB |
| 64 | 9.15 MHz | 15.99 dB | 0 dB | -2.11 dB |
| 127 | 27.59 MHz | 17.78 dB | 0 dB | -2.38 dB |

The redesigned cell of doc/notes/cell-candidates.md biases its core
amplifiers from I_t and cancels most of the lag with its feed-forward
capacitors, so its lag is nearly the same fraction of the cutoff at every
code. The sweep will be run again on it once it is in the filter.
