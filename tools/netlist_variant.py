"""python tools/netlist_variant.py SCHEMATIC OUTPUT CHANGE..., a copy of the sensor's schematic netlist
with the design changes of a study, for tools/wiring_study.py bench --schematic OUTPUT."""
import re
import sys


# the changes besides DEVICE.width, DEVICE.length and DEVICE.fingers; widths and lengths in nm
CHANGES = {
    "rbias.length": "the bias resistor's length",
    "tie_driver": "the NAND2 that drives TIE, at this finger width",
    "input_gates": "the multiplexer's NAND2 gates, at this finger width",
    "hold_gate": "mhold's gate on HOLD, a NAND2 of TIE and MEAS at this finger width",
    "split_bias": "mbias from VDD, and VCASC set by mcascref into this many fingers of mdiode's finger on RET",
    "vcasc_kick": "WIDTH,LENGTH,FINGERS of an nMOS gate capacitor from VCASC to MEASB",
}


class VariantError(ValueError):
    pass


def _replace(text, old, new):
    if old not in text:
        raise VariantError(f"the netlist has no {old.strip()!r}")
    return text.replace(old, new)


def _gate_copy(text, name, width):
    start = text.index(".SUBCKT nbti_nand2\n")
    end = text.index(".ENDS", start) + len(".ENDS")
    body = text[start:end].replace("nbti_nand2", name).replace("w='300n'", f"w='{width}n'")
    return text[:end] + "\n\n" + body + text[end:]


def _device(text, name, field, number):
    match = re.search(rf"(x{name}\n\+ [^\n]*\n\+ [^\n]*\n\+ )w='(\d+)n' l='(\d+)n' ng='(\d+)'", text)
    if not match:
        raise VariantError(f"the netlist has no device {name}")
    width, length, fingers = match.group(2), match.group(3), match.group(4)
    if field == "fingers":
        width = str(round(int(width) / int(fingers) * int(number)))
        fingers = number
    elif field == "width":
        width = str(int(number) * int(fingers))
    elif field == "length":
        length = number
    else:
        raise VariantError(f"unknown field {field} of {name}")
    return text[:match.start()] + f"{match.group(1)}w='{width}n' l='{length}n' ng='{fingers}'" + text[match.end():]


def _bias_device(text, name, drain, gate, source, kind, width, length, fingers):
    line = (f"x{name}\n+ {drain} {gate} {source} {'VSS' if kind == 'nmos' else 'VDD'} \n+ sg13_lv_{kind}\n"
            f"+ w='{width}n' l='{length}n' ng='{fingers}' m='1' \n\nxmdiode\n")
    return _replace(text, "xmdiode\n", line)


def changed(text, change):
    key, _, value = change.partition("=")
    if not value:
        raise VariantError(f"{change!r} is not KEY=VALUE")
    if key == "tie_driver":
        text = _gate_copy(text, "nbti_nand2_tie", int(value))
        return _replace(text, "+ VDD VSS TEST MEAS TIE \n+ nbti_nand2\n", "+ VDD VSS TEST MEAS TIE \n+ nbti_nand2_tie\n")
    if key == "input_gates":
        text = _gate_copy(text, "nbti_nand2_input", int(value))
        for instance in ("xnand_test", "xnand_stress", "xnand_out"):
            text, count = re.subn(rf"({instance}\n\+ [^\n]*\n\+ )nbti_nand2\n", r"\1nbti_nand2_input\n", text)
            if count != 1:
                raise VariantError(f"the netlist has no gate {instance}")
        return text
    if key == "hold_gate":
        text = _gate_copy(text, "nbti_nand2_hold", int(value))
        side = "+ VDD VSS MEAS MEASB LIFT TEST TIE CUT PARK VCASC RET STRESS IN X OUT \n"
        text = _replace(text, side, side.replace(" OUT \n", " OUT HOLD \n"))
        core = "+ VDD VSS IN X MEAS MEASB LIFT TEST TIE CUT PARK VCASC OUT RET \n+ nbti_half_core\n"
        text = _replace(text, core, core.replace(" LIFT TEST TIE", " LIFT HOLD TIE"))
        for output in ("OUTSTR", "OUTREF"):
            text = _replace(text, f" {output} \n+ nbti_side\n", f" {output} hold \n+ nbti_side\n")
        return _replace(text, "\nxbias\n", "\nxnand_hold\n+ VDD VSS tie MEAS hold \n+ nbti_nand2_hold\n\nxbias\n")
    if key == "split_bias":
        text = _replace(text, "xmbias\n+ top MEASB VCASC VDD", "xmbias\n+ top MEASB VDD VDD")
        fingers = int(value)
        return _bias_device(text, "msink", "VCASC", "RET", "VSS", "nmos", 540 * fingers, 310, fingers)
    if key == "vcasc_kick":
        width, length, fingers = (int(part) for part in value.split(","))
        return _bias_device(text, "mvkick", "MEASB", "VCASC", "MEASB", "nmos", width, length, fingers)
    if key == "rbias.length":
        return _replace(text, "w='500n' l='300000n'", f"w='500n' l='{int(value)}n'")
    device, _, field = key.partition(".")
    if not field:
        raise VariantError(f"unknown change {change!r}; known are DEVICE.width, DEVICE.length, DEVICE.fingers, "
                           + ", ".join(CHANGES))
    return _device(text, device, field, int(value))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: " + __doc__.split(",")[0] + "; changes: " + ", ".join(CHANGES), file=sys.stderr)
        return 2
    source, output, *changes = argv
    text = open(source).read()
    try:
        for change in changes:
            text = changed(text, change)
    except (VariantError, ValueError) as error:
        print(f"netlist_variant: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
