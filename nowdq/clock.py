"""Clock fundamental at the multiplexer clock pins, 1 GHz and 500 MHz, on transistors."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nowdq import measure, spice  # noqa: E402

SKIP = 6e-9

# Kit devices in place of the multiplexer's clock inputs, used only while no cml_pmux netlist exists.
PMUX_STAND_IN = """
.subckt pmux_clock_load ck_p ck_n nbias vdd vss
xs1 s_n ck_p s_tail vss sg13_lv_nmos w=32u l=0.3u ng=8 m=1
xs2 s_p ck_n s_tail vss sg13_lv_nmos w=32u l=0.3u ng=8 m=1
xs3 s_tail nbias vss vss sg13_lv_nmos w=16u l=0.3u ng=4 m=2
xr1 vdd s_p vss rppd w=1u l=4.35u m=2 b=0
xr2 vdd s_n vss rppd w=1u l=4.35u m=2 b=0
xl1 l_a ck_p l_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 m=3
xl2 l_b ck_n l_tail vss sg13_lv_nmos w=8u l=0.13u ng=2 m=3
xl3 l_tail nbias vss vss sg13_lv_nmos w=16u l=0.3u ng=4 m=3
xr3 vdd l_a vss rppd w=1u l=4.35u m=3 b=0
xr4 vdd l_b vss rppd w=1u l=4.35u m=3 b=0
.ends
xpmux ck_p ck_n nbias vdd 0 pmux_clock_load
"""

PMUX = """
vde de_src 0 pulse(0 {vdd} {period/4} 50p 50p {period-50p} {2*period})
vdo do_src 0 pulse({vdd} 0 {period/4} 50p 50p {period-50p} {2*period})
rde de_src d_even 200
rdo do_src d_odd 200
xpmux d_even d_odd ck_p ck_n mux_p mux_n nbias vdd 0 cml_pmux
xwm1 mux_p 0 cparasitic C=10f
xwm2 mux_n 0 cparasitic C=10f
"""

DECK = """clock chain at {frequency:g} Hz into the multiplexer clock pins
.include header.spice
.include cells.spice
.param period={period:g} edge=37.5p

vdd vdd 0 {{vdd}}
xbias nbias vdd 0 cml_bias

* BENCH CLOCK
vsp src_p 0 pulse(0.5 1.3 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})
vsn src_n 0 pulse(1.3 0.5 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})
rsp src_p pin_p 50
rsn src_n pin_n 50
xterm pin_p pin_n cm vdd 0 clk_term

* TRANSMIT CHAIN AT MID-CODE
xbuf pin_p pin_n b_p b_n nbias vdd 0 cml_buf
xdcc b_p b_n d_p d_n nbias 0 0 0 0 0 0 vdd vdd 0 cml_dcc
xdrv d_p d_n ck_p ck_n nbias vdd 0 cml_clkdrv

* LOADS
{pmux}
xra ck_p fa 0 rhigh w=0.5u l=50u m=1 b=0
xrb ck_n fb 0 rhigh w=0.5u l=50u m=1 b=0
xca fa 0 cap_cmim w=30u l=30u m=1
xcb fb 0 cap_cmim w=30u l=30u m=1
xm1 o_n ck_p c_tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=2
xm2 o_p ck_n c_tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=2
xm3 c_tail nbias 0 0 sg13_lv_nmos w=16u l=0.3u ng=4 m=1
xr1 vdd o_p 0 rppd w=1u l=4.35u m=1 b=0
xr2 vdd o_n 0 rppd w=1u l=4.35u m=1 b=0

* WIRES
xw1 pin_p 0 cparasitic C=8f
xw2 pin_n 0 cparasitic C=8f
xw3 b_p 0 cparasitic C=4f
xw4 b_n 0 cparasitic C=4f
xw5 d_p 0 cparasitic C=4f
xw6 d_n 0 cparasitic C=4f
xw7 ck_p 0 cparasitic C=40f
xw8 ck_n 0 cparasitic C=40f
xw9 nbias 0 cparasitic C=40f

.control
tran 2p {stop:g}
wrdata {name}.txt v(ck_p) v(ck_n)
.endc
.end
"""


def amplitude_mvppd(folder, frequency, pmux):
    name = f"clock_{frequency / 1e6:.0f}m"
    period = 1.0 / frequency
    stop = SKIP + 8 * period
    deck = DECK.format(frequency=frequency, period=period, stop=stop, name=name, pmux=pmux)
    spice.run(deck, folder, name)
    waves = spice.read_wrdata(folder / f"{name}.txt")
    keep = waves["time"] > SKIP
    t = waves["time"][keep]
    v = waves["v(ck_p)"][keep] - waves["v(ck_n)"][keep]
    return 1000 * measure.fundamental_vpp(t, v, frequency)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "clock-typical")
    spice.prepare(folder)
    has_pmux = ".subckt cml_pmux " in (folder / "cells.spice").read_text().lower()
    pmux = PMUX if has_pmux else PMUX_STAND_IN
    try:
        amp_1g = amplitude_mvppd(folder, 1e9, pmux)
        amp_500m = amplitude_mvppd(folder, 500e6, pmux)
    except (spice.SimulationError, ValueError) as exc:
        print(exc, file=sys.stderr)
        return 1
    print(f"amp_1g_mvppd = {amp_1g:.1f}")
    print(f"amp_500m_mvppd = {amp_500m:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
