# Enhancer sweep

Settling to 100 ppm of the 0.8 V differential step with and without the enhancer, from the
reduction testbench with the bias block, for each mirror ratio k and boosting capacitor CB. sre1
is a schematic copy with its mirrors and CB resized; every other drawn leaf (sc1, ota1, cmfb1) is
its merged extraction from signoff/dsm.toml, so run `make layout merged` first. The settling row
allows 150 ns and the reduction row asks for 35% at tt (45% stretch).

Made by `python3 benches/sweep_sre.py`.

| Corner | k | CB (pF) | With (ns) | Without (ns) | Reduction (%) |
|---|---|---|---|---|---|
| tt | 10 | 0.1 | 107.63 | 124.68 | 13.672 |
| tt | 10 | 0.25 | 94.626 | 124.68 | 24.106 |
| tt | 10 | 0.5 | 81.659 | 124.68 | 34.508 |
| tt | 10 | 0.67 | 74.854 | 124.68 | 39.965 |
| tt | 10 | 1 | 57.799 | 124.68 | 53.644 |
| tt | 20 | 0.1 | 95.946 | 124.67 | 23.042 |
| tt | 20 | 0.25 | 75.467 | 124.67 | 39.469 |
| tt | 20 | 0.5 | 59.953 | 124.67 | 51.912 |
| tt | 20 | 0.67 | 58.645 | 124.67 | 52.96 |
| tt | 20 | 1 | 56.827 | 124.67 | 54.419 |
| tt | 30 | 0.1 | 88.926 | 124.68 | 28.675 |
| tt | 30 | 0.25 | 61.457 | 124.68 | 50.706 |
| tt | 30 | 0.5 | 57.165 | 124.67 | 54.148 |
| tt | 30 | 0.67 | 55.21 | 124.67 | 55.717 |
| tt | 30 | 1 | 52.907 | 124.67 | 57.563 |
| tt | 40 | 0.1 | 85.817 | 124.68 | 31.17 |
| tt | 40 | 0.25 | 60.412 | 124.68 | 51.545 |
| tt | 40 | 0.5 | 54.086 | 124.67 | 56.618 |
| tt | 40 | 0.67 | 51.633 | 124.67 | 58.586 |
| tt | 40 | 1 | 68.921 | 124.67 | 44.72 |
| ss_cold | 10 | 0.1 | 155.46 | 178.63 | 12.97 |
| ss_cold | 10 | 0.25 | 137.17 | 178.64 | 23.211 |
| ss_cold | 10 | 0.5 | 120.36 | 178.64 | 32.623 |
| ss_cold | 10 | 0.67 | 113.12 | 178.64 | 36.673 |
| ss_cold | 10 | 1 | 102.35 | 178.64 | 42.704 |
| ss_cold | 20 | 0.1 | 140.7 | 178.63 | 21.233 |
| ss_cold | 20 | 0.25 | 116.34 | 178.64 | 34.874 |
| ss_cold | 20 | 0.5 | 71.236 | 178.63 | 60.122 |
| ss_cold | 20 | 0.67 | 77.238 | 178.63 | 56.762 |
| ss_cold | 20 | 1 | 77.235 | 178.63 | 56.764 |
| ss_cold | 30 | 0.1 | 132.49 | 178.64 | 25.835 |
| ss_cold | 30 | 0.25 | 102.27 | 178.64 | 42.749 |
| ss_cold | 30 | 0.5 | 78.298 | 178.64 | 56.169 |
| ss_cold | 30 | 0.67 | 76.927 | 178.64 | 56.937 |
| ss_cold | 30 | 1 | 74.2 | 178.64 | 58.464 |
| ss_cold | 40 | 0.1 | 128.4 | 178.64 | 28.121 |
| ss_cold | 40 | 0.25 | 68.888 | 178.64 | 61.438 |
| ss_cold | 40 | 0.5 | 76.62 | 178.64 | 57.108 |
| ss_cold | 40 | 0.67 | 73.591 | 178.64 | 58.805 |
| ss_cold | 40 | 1 | 102.14 | 178.67 | 42.832 |
