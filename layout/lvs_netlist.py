"""Writes the core's LVS netlist from the xschem netlists, without the estimated wire loads."""
import sys

USAGE = "usage: lvs_netlist.py OUT CORE ARRAY OTA SWITCH"
CELLS = ["core", "mdac_array", "ota", "bootstrap_switch"]


def cards(path):
    """SPICE cards of a file, continuation lines joined, comments dropped."""
    joined = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subckt(path, name):
    """The cards of one subcircuit, wire loads (cparasitic) left out."""
    body, inside = [], False
    for card in cards(path):
        words = card.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        if inside:
            if "cparasitic" not in words:
                body.append(card)
            if words[0].lower() == ".ends":
                inside = False
    if not body:
        raise SystemExit(f"{path} holds no subcircuit {name}")
    return body


def main(argv):
    if len(argv) != 2 + len(CELLS):
        raise SystemExit(USAGE)
    body = []
    for path, name in zip(argv[2:], CELLS):
        body += subckt(path, name)
    with open(argv[1], "w") as handle:
        handle.write("* core for LVS, estimated wire loads left out\n")
        handle.write("\n".join(body) + "\n")


if __name__ == "__main__":
    main(sys.argv)
