"""Behavioural reference loop"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import lock, loop, measure, spice  # noqa: E402

DECK = """* montile behavioural reference loop
.param vdd={vdd} fref=250e6 divide={divide} f0={f0} gain={gain} vc0={vc0}
.param icp={icp} start={start}

* Reference and feedback as smooth clocks on the reference phase
Bref ref 0 V = vdd/2*(1 + tanh(20*sin(2*pi*(time*fref - 0.25))))
Bfb fb 0 V = vdd/2*(1 + tanh(20*sin(2*pi*(time*fref - 0.25 + v(excess)))))

* Excess feedback phase in reference cycles
Cexcess excess 0 1n
Bexcess 0 excess I = 1e-9*((f0 + gain*(v(vreg) - vc0))/divide - fref)
.ic v(excess)={{-start*fref}}

* Tristate PFD with a 50 ps reset delay
Aclock [ref fb] [refd fbd] sense
.model sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
Aone one high
.model high d_pullup(load=1e-15)
Azero zero low
.model low d_pulldown(load=1e-15)
Aup one refd zero reset up upb flop
Adn one fbd zero reset dn dnb flop
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)
Areset [up dn] reset both
.model both d_and(rise_delay=50p fall_delay=5p)
Adrive [up dn] [upa dna] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* Pump and filter
Bpump 0 vctrl I = icp*(v(upa) - v(dna))/vdd
R1 vctrl mid {r}
C1 mid 0 {c1}
C2 vctrl 0 {c2}
.ic v(vctrl)={vc0} v(mid)={vc0}

* Regulator pole
Bfollow follow 0 V = v(vctrl)
Rpole follow vreg 1k
Cpole vreg 0 {{1/(6.283185307*1k*{pole})}}
.ic v(vreg)={vc0}

.option method=trap reltol=1e-5
.control
tran 2p {stop} 0 5p uic
wrdata {table} v(ref) v(fb) v(vctrl)
echo montile run complete
.endc
.end
"""


def build(args, folder):
    filt = loop.derive_filter(args.gain, args.divide, regulator_pole_hz=args.pole)
    values = dict(
        vdd=args.vdd,
        divide=args.divide,
        f0=args.divide * loop.F_REF,
        gain=args.gain,
        vc0=args.vc0,
        icp=loop.pump_current(args.code),
        start=args.start,
        r=filt.r_ohm,
        c1=filt.c1_f,
        c2=filt.c2_f,
        pole=args.pole,
        stop=args.stop,
        table=folder / "loop.txt",
    )
    return DECK.format(**values), filt


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=float, default=7.5e9, help="oscillator gain, Hz/V")
    parser.add_argument("--divide", type=int, default=12)
    parser.add_argument("--code", type=int, default=6)
    parser.add_argument("--vc0", type=float, default=0.475, help="locked vctrl, V")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--pole", type=float, default=300e6, help="regulator pole, Hz")
    parser.add_argument("--start", type=float, default=150e-12, help="initial fb delay, s")
    parser.add_argument("--stop", type=float, default=600e-9)
    parser.add_argument("--folder", type=Path, default=Path("build/loop_reference"))
    args = parser.parse_args()

    # Run the behavioural loop
    folder = args.folder.resolve()
    deck, filt = build(args, folder)
    spice.progress(f"filter R {filt.r_ohm:.0f} Ohm, C1 {filt.c1_f * 1e12:.1f} pF, C2 {filt.c2_f * 1e12:.2f} pF")
    spice.run_ngspice(deck, folder, "loop")

    # Measure lock
    data = spice.read_table(folder / "loop.txt")
    t, ref, fb = data[:, 0], data[:, 1], data[:, 3]
    result = lock.analyse(
        measure.edges(t, ref, args.vdd / 2), measure.edges(t, fb, args.vdd / 2)
    )
    spice.figure("start_error_ps", abs(result.start_error_s) * 1e12)
    spice.figure("phase_error_ps", result.phase_error_s * 1e12)
    spice.figure("settle_ns", result.settle_s * 1e9)
    spice.figure("bandwidth_mhz", loop.bandwidth(filt) / 1e6)


if __name__ == "__main__":
    main()
