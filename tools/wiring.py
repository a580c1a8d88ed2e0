import sys

# Wiring capacitance of acc_core's sensitive nets from Magic's extracted netlist, in fF.
# Each net sums every capacitor that touches it, coupling included. The extraction names
# the buffer's inner nets xinput_NET, and the table uses the plain names.
TWINS = [("sph", "spf"), ("snh", "snf"), ("dph", "dpf"), ("dnh", "dnf")]
NETS = ["a", "h", "fb", "sph", "spf", "snh", "snf", "dph", "dpf", "dnh", "dnf",
        "tn", "tp", "in1", "in2", "ip1", "ip2"]
H_SIDE = {"a", "h"} | {h for h, _ in TWINS}
FB_SIDE = {"fb"} | {fb for _, fb in TWINS}
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    pass


def value(text):
    text = text.lower()
    try:
        return float(text)
    except ValueError:
        pass
    for suffix, scale in UNITS.items():
        if text.endswith(suffix):
            try:
                return float(text[:-1]) * scale
            except ValueError:
                break
    raise WiringError(f"unreadable capacitance {text!r}")


def plain(net):
    return net[len("xinput_"):] if net.startswith("xinput_") else net


def read(lines):
    """Capacitors as (net, net, farads); fails on a netlist with none or a garbled line."""
    capacitors, ended = [], False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            ended = True
        if fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise WiringError(f"line {number}: capacitor without nets and value")
        farads = value(fields[3])
        if farads < 0:
            raise WiringError(f"line {number}: negative capacitance")
        capacitors.append((plain(fields[1]), plain(fields[2]), farads))
    if not ended:
        raise WiringError("netlist ends early (no .ends)")
    if not capacitors:
        raise WiringError("no capacitors in the netlist")
    return capacitors


def table(capacitors):
    totals = {net: 0.0 for net in NETS}
    seen = set()
    for first, second, farads in capacitors:
        for net in {first, second}:
            if net in totals:
                totals[net] += farads * 1e15
                seen.add(net)
    missing = [net for net in NETS if net not in seen]
    if missing:
        raise WiringError("no capacitance on " + " ".join(missing))

    # worst coupling between the two sides
    worst = (0.0, "", "")
    for first, second, farads in capacitors:
        pair = {first, second}
        if pair & H_SIDE and pair & FB_SIDE and first != second:
            if farads * 1e15 > worst[0]:
                low, high = sorted(pair, key=lambda net: net not in H_SIDE)
                worst = (farads * 1e15, low, high)
    return totals, worst


def report(totals, worst):
    rows = [f"{net:4s} {totals[net]:8.1f} fF" for net in NETS]
    for h_net, fb_net in TWINS:
        rows.append(f"{h_net}-{fb_net} {totals[h_net] - totals[fb_net]:+8.1f} fF")
    rows.append(f"worst h to fb side {worst[0]:.2f} fF ({worst[1]} to {worst[2]})")
    return "\n".join(rows)


if __name__ == "__main__":
    try:
        with open(sys.argv[1]) as netlist:
            print(report(*table(read(netlist))))
    except (OSError, IndexError, WiringError) as error:
        sys.exit(f"wiring: {error}")
