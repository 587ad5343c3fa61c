"""Writes the core's LVS netlist from the xschem netlists, without the estimated wire loads."""
import sys

# --part array keeps the capacitor arrays and their switches alone, named core with the ports of
# mdac_array, for checking the layout before the OTA is drawn. --extra FILE adds the devices and
# ports of FILE's one subcircuit, the part of the OTA drawn so far.
USAGE = "usage: lvs_netlist.py OUT CORE ARRAY OTA [--part array [--extra FILE]]"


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
    if len(argv) not in (5, 7, 9):
        raise SystemExit(USAGE)
    out, core, array, ota = argv[1:5]
    options = dict(zip(argv[5::2], argv[6::2]))
    if set(options) - {"--part", "--extra"} or options.get("--part", "array") != "array":
        raise SystemExit(USAGE)
    if "--extra" in options and "--part" not in options:
        raise SystemExit(USAGE)
    if "--part" in options:
        body = subckt(array, "mdac_array")
        body[0] = body[0].replace(".subckt mdac_array", ".subckt core", 1)
        if "--extra" in options:
            path = options["--extra"]
            names = [card.split()[1] for card in cards(path) if card.split()[0].lower() == ".subckt"]
            if len(names) != 1:
                raise SystemExit(f"{path} must hold exactly one subcircuit")
            extra = subckt(path, names[0])
            body[0] += " " + " ".join(extra[0].split()[2:])
            body[-1:-1] = extra[1:-1]
    else:
        body = subckt(core, "core") + subckt(array, "mdac_array") + subckt(ota, "ota")
    with open(out, "w") as handle:
        handle.write("* core for LVS, estimated wire loads left out\n")
        handle.write("\n".join(body) + "\n")


if __name__ == "__main__":
    main(sys.argv)
