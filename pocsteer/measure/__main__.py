# ============================================================================
# __main__.py    command line of the bench measurements
# ============================================================================

import sys

from pocsteer.measure import capacitance, counter, retime, static, stress
from pocsteer.measure.netlist import KINDS
from pocsteer.measure.waveform import MeasureError
from pocsteer.usage import Parser, UsageError


def main(argv=None):
    parser = Parser(prog="python3 -m pocsteer.measure",
                     description="Print figures as 'name = number' from ngspice wrdata files "
                                 "and extracted netlists.")
    figures = parser.add_subparsers(dest="figure", required=True, parser_class=Parser)

    timing = figures.add_parser("retime", help="code_errors, clk_to_gate_ps, skew_ps, crossing_pct")
    timing.add_argument("data", help="wrdata file of v(clk), v(vddl), v(d4..d0), v(gn1..gn6), v(gp1..gp6)")

    levels = figures.add_parser("static", help="ifs_ma, dnl and inl extremes in LSB")
    levels.add_argument("data", help="wrdata file of v(clk), v(vddl), v(d4..d0), v(outp), v(outn), itt")

    steps = figures.add_parser("counter", help="settle_ps, clk_to_out_ps, clk_to_settle_ps, "
                               "glitch_pvs, iddl_ma")
    steps.add_argument("data", help="wrdata file of the static vectors and iddl")

    peak = figures.add_parser("stress", help="largest voltage across any device of a kind")
    peak.add_argument("--kind", choices=sorted(KINDS), required=True)
    peak.add_argument("netlist", help="the deck that was simulated")
    peak.add_argument("data", help="file of every node, from wrdata NAME all")

    wiring = figures.add_parser("capacitance", help="NET_ff, the capacitance of each net in fF")
    wiring.add_argument("netlist", help="R/C-extracted netlist, one flat .subckt")
    wiring.add_argument("nets", nargs="+", metavar="net", help="net name, its pieces NET__* included")

    try:
        args = parser.parse_args(argv)
        if args.figure == "retime":
            lines = retime.report(retime.measure(args.data))
        elif args.figure == "static":
            lines = static.report(static.measure(args.data))
        elif args.figure == "counter":
            lines = counter.report(counter.measure(args.data))
        elif args.figure == "capacitance":
            lines = capacitance.report(capacitance.measure(args.netlist, args.nets))
        else:
            lines = stress.report(args.kind, stress.measure(args.netlist, args.data, args.kind))
    except UsageError as error:
        print(f"measure: usage: {error}", file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
