<!-- written by python3 -m nowdq.duty --samples 20 --record (make duty-mismatch) -->

# Duty bench on mismatch samples, typical

Each sample draws the kit's mismatch models with its own fixed seed. Figures come from schematic simulations in ngspice.

| seed | even_odd_ps | even_odd_plus_ps | even_odd_minus_ps | dcc_code_plus | dcc_code_minus | residual_plus_mv | residual_minus_mv | cpu_s | result |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 12.71 | 12.71 | 5.903 | 47 | 85 | -0.4412 | 0.2368 | 130.8 | ran |
| 2 | 8.231 | 8.231 | 0.9451 | 48 | 86 | -1.188 | 0.6307 | 116.7 | ran |
| 3 | 14.48 | 14.48 | 3.802 | 43 | 82 | -1.027 | 2.583 | 133.3 | ran |
| 4 | 9.218 | 9.218 | 3.508 | 46 | 86 | 0.3572 | -0.7686 | 167 | ran |
| 5 | 8.564 | 8.564 | 0.5548 | 50 | 90 | -0.1632 | 0.2307 | 167.3 | ran |
| 6 | 9.679 | 9.679 | 4.713 | 46 | 84 | 0.7197 | 0.2019 | 174.4 | ran |
| 7 | 16.41 | 16.41 | 9.598 | 40 | 78 | -2.246 | -1.789 | 179.8 | ran |
| 8 | 8.098 | 8.098 | 2.577 | 45 | 83 | 0.9351 | 0.1369 | 182 | ran |
| 9 | 11.52 | 11.52 | 1.8 | 45 | 83 | -1.231 | 0.923 | 172.3 | ran |

Worst even/odd over 9 samples that ran: 16.41 ps. Mean 10.99 ps, standard deviation 2.99 ps.

9 of 20 samples had run when this page was written.
