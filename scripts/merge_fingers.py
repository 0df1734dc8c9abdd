#!/usr/bin/env python3
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse_mos(line):
    fields = line.split()
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for item in fields[6:]:
        key, value = item.split("=", 1)
        params[key.lower()] = value
    return name, [drain, gate, source, bulk], model, params


def merge(lines):
    header, devices, rest = [], OrderedDict(), []
    count = 0
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and line[0] in "Xx" and fields[5] in MOS_MODELS:
            name, (drain, gate, source, bulk), model, params = parse_mos(line)

            # shorted dummies carry no current and are dropped, as LVS drops them
            if drain == gate == source:
                continue

            width = number(params["w"]) / int(params.get("ng", "1"))
            key = (model, gate, bulk, params["l"], round(width * 1e9), frozenset((drain, source)))
            if key not in devices:
                devices[key] = {"drain": drain, "source": source, "model": model, "gate": gate,
                                "bulk": bulk, "l": params["l"], "w": 0.0, "ng": 0,
                                "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "areas": True}
            device = devices[key]
            flipped = drain != device["drain"]
            device["w"] += number(params["w"])
            device["ng"] += int(params.get("ng", "1"))
            if number(params.get("as", "0")) <= 0 or number(params.get("ad", "0")) <= 0:
                device["areas"] = False

            # a finger drawn the other way round brings its junctions swapped
            for side, other in (("d", "s"), ("s", "d")):
                taken = other if flipped else side
                device["a" + side] += number(params.get("a" + taken, "0"))
                device["p" + side] += number(params.get("p" + taken, "0"))
            count += 1
        elif not devices and not rest and (line.startswith("*") or line.lower().startswith(".subckt")):
            header.append(line)
        else:
            rest.append(line)

    out = [line + ", fingers merged" if line.startswith("* ") and "extracted" in line else line
           for line in header]
    for index, device in enumerate(devices.values()):
        areas = ""
        # a finger without areas leaves the whole device to the kit, which computes them from w and ng
        if device["areas"]:
            areas = (f" ad={device['ad']:.6g} pd={device['pd']:.6g}"
                     f" as={device['as']:.6g} ps={device['ps']:.6g}")
        out.append(f"XM{index} {device['drain']} {device['gate']} {device['source']} {device['bulk']}"
                   f" {device['model']} w={device['w']:.6g} l={device['l']} ng={device['ng']}{areas}"
                   f" pre_layout=0")
    out.extend(rest)
    return out, count, len(devices)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    with open(sys.argv[1]) as handle:
        lines = [line.rstrip("\n") for line in handle]
    merged, fingers, devices = merge(lines)
    if devices == 0:
        sys.exit(f"no MOS device in {sys.argv[1]}")
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"{sys.argv[2]}: {fingers} fingers merged into {devices} devices")


if __name__ == "__main__":
    main()
