<!-- written by python3 -m nowdq.duty --samples 20 --record (make duty-mismatch) -->

# Duty bench on mismatch samples, typical

Each sample draws the kit's mismatch models with its own fixed seed. Figures come from schematic simulations in ngspice.

| seed | even_odd_ps | even_odd_plus_ps | even_odd_minus_ps | dcc_code_plus | dcc_code_minus | residual_plus_mv | residual_minus_mv | cpu_s | result |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 15.18 | 4.693 | 15.18 | 49 | 79 | -0.1411 | -1.227 | 147.2 | ran |
| 2 | 13.46 | 9.238 | 13.46 | 50 | 79 | -0.4652 | -2.25 | 170.1 | ran |
| 3 | 13.41 | 4.158 | 13.41 | 48 | 78 | -0.3172 | 0.2181 | 150.5 | ran |
| 4 |  |  |  |  |  |  |  |  | /work/main/build/run/duty/mismatch/typical_seed4/pad_470_79.sp: ngspice exit 1: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with diodevdd_mod-instance d.xesd.xd1.diodevdd_2kv; Error: no such vector v(dq); Error: incomplete or empty netlist |
| 5 |  |  |  |  |  |  |  |  | /work/main/build/run/duty/mismatch/typical_seed5/pad_530_54.sp: ngspice exit 1: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with diodevdd_mod-instance d.xesd.xd1.diodevdd_2kv; Error: no such vector v(dq); Error: incomplete or empty netlist |
| 6 | 12.91 | 10.21 | 12.91 | 51 | 80 | 0.4701 | -2.132 | 159.1 | ran |
| 7 | 11.16 | 11.16 | 7.001 | 45 | 75 | -1.691 | -0.2959 | 122.6 | ran |
| 8 | 10.32 | 9.993 | 10.32 | 49 | 79 | -0.09657 | -1.2 | 155.1 | ran |
| 9 | 12.95 | 9.173 | 12.95 | 49 | 78 | -0.6647 | -2.081 | 146.9 | ran |
| 10 | 18.18 | 2.152 | 18.18 | 44 | 74 | -2.208 | -3.628 | 139.7 | ran |
| 11 | 13.64 | 5.958 | 13.64 | 51 | 80 | -1.808 | -3.644 | 167.3 | ran |
| 12 | 12.52 | 6.661 | 12.52 | 46 | 76 | -1.732 | -2.168 | 155.1 | ran |
| 13 | 12.66 | 7.887 | 12.66 | 44 | 75 | -1.143 | -3.571 | 156.6 | ran |
| 14 | 11.87 | 6.294 | 11.87 | 48 | 79 | -0.8343 | -1.572 | 166.7 | ran |
| 15 | 9.858 | 9.492 | 9.858 | 52 | 82 | 1.31 | 1.175 | 154.3 | ran |
| 16 | 10.77 | 8.757 | 10.77 | 48 | 78 | -0.9196 | -1.313 | 140.1 | ran |
| 17 | 12.03 | 5.477 | 12.03 | 49 | 79 | -1.079 | 0.233 | 161.8 | ran |
| 18 |  |  |  |  |  |  |  |  | /work/main/build/run/duty/mismatch/typical_seed18/pad_470_76.sp: ngspice exit 1: Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with diodevdd_mod-instance d.xesd.xd1.diodevdd_2kv; Error: no such vector v(dq); Error: incomplete or empty netlist |
| 19 | 11.76 | 11.76 | 8.735 | 50 | 81 | -0.3992 | -1.733 | 131.2 | ran |
| 20 | 12.96 | 4.948 | 12.96 | 53 | 81 | 0.8037 | 1.407 | 129.7 | ran |

Worst even/odd over 17 samples that ran: 18.18 ps. Mean 12.69 ps, standard deviation 1.94 ps.

Samples that failed: 4, 5, 18.
