"""Writes the core's LVS netlist from the xschem netlists, without the estimated wire loads."""
import sys

# --part array keeps the capacitor arrays and their switches alone, named core with the ports of
# mdac_array, for checking the layout before the OTA is drawn
USAGE = "usage: lvs_netlist.py OUT CORE ARRAY OTA [--part array]"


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
    if len(argv) not in (5, 7):
        raise SystemExit(USAGE)
    out, core, array, ota = argv[1:5]
    part = argv[6] if len(argv) == 7 and argv[5] == "--part" else None
    if len(argv) == 7 and part != "array":
        raise SystemExit(USAGE)
    if part == "array":
        body = subckt(array, "mdac_array")
        body[0] = body[0].replace(".subckt mdac_array", ".subckt core", 1)
    else:
        body = subckt(core, "core") + subckt(array, "mdac_array") + subckt(ota, "ota")
    with open(out, "w") as handle:
        handle.write("* core for LVS, estimated wire loads left out\n")
        handle.write("\n".join(body) + "\n")


if __name__ == "__main__":
    main(sys.argv)
