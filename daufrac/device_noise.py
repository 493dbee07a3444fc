import math
import re
from pathlib import Path

import numpy as np

from daufrac import measure, ngspice, oscillator
from daufrac.phase_noise import BIAS_POINTS, OFFSET


# NGSPICE OUTPUT

def read_raw(path):
    """{vector: values} of a real ASCII raw file as ngspice writes it (set filetype=ascii).

    nan is kept: ngspice writes it for the flicker part of a transistor that carries no current."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no raw file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            count = int(header.get("No. Variables", "0"))
            names = [row.split()[1] for row in lines[number + 1:number + 1 + count] if len(row.split()) >= 2]
            start = number + 1 + count
            break
        header[key] = value.strip()
    else:
        raise measure.MeasureError(f"{path}: no variable list")
    if header.get("Flags", "real") != "real":
        raise measure.MeasureError(f"{path}: only real raw files are read")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path}: no variable or point count") from None
    if len(names) != count or count < 1 or points < 1 or start >= len(lines) or lines[start].strip() != "Values:":
        raise measure.MeasureError(f"{path}: garbled header")
    words = " ".join(lines[start + 1:]).split()
    if len(words) != points * (count + 1):
        raise measure.MeasureError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or np.any(np.isinf(table)):
        raise measure.MeasureError(f"{path}: garbled values")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def split_contributions(raw, pattern):
    """{device: (total, flicker)} power densities from the amplitude densities of a noise raw file, for the
    devices whose total vector name matches pattern (one group, the device)."""
    found = {}
    for name, values in raw.items():
        match = re.fullmatch(pattern, name)
        if match:
            flicker = raw.get(name + ".1overf", raw.get(name + "_1overf"))
            if flicker is None or not np.all(np.isfinite(values)):
                raise measure.MeasureError(f"{name} has no flicker part or no finite total")
            found[match.group(1)] = (values ** 2, np.nan_to_num(flicker) ** 2)
    return found


def group_noise(raw):
    """(total, flicker) power density of a whole noise analysis: the output spectrum and the sum of every
    flicker generator."""
    if "onoise_spectrum" not in raw or not np.all(np.isfinite(raw["onoise_spectrum"])):
        raise measure.MeasureError("no finite output noise spectrum")
    flicker = sum((np.nan_to_num(values) ** 2 for name, values in raw.items()
                   if name.startswith("onoise") and name.endswith((".1overf", "_1overf"))),
                  np.zeros_like(raw["onoise_spectrum"]))
    return raw["onoise_spectrum"] ** 2, flicker


# NETLIST

def subcircuit(netlist, cell):
    """(ports, instance lines) of a subcircuit in a netlist text, continuation lines joined."""
    lines, body, ports = [], None, None
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            body, ports = [], words[2:]
        elif body is not None and words[0].lower() == ".ends":
            return ports, body
        elif body is not None and not line.startswith("*"):
            body.append(line)
    raise measure.MeasureError(f"no subcircuit {cell} in the netlist")


def transistors(netlist, cell):
    """{instance: (drain, gate, source, body, model and parameters)} of the MOS devices of a cell."""
    _, body = subcircuit(netlist, cell)
    found = {}
    for line in body:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and re.search(r"_[np]fet_", words[5]):
            found[words[0]] = (*words[1:5], " ".join(words[5:]))
    if not found:
        raise measure.MeasureError(f"{cell} has no transistors")
    return found


def tank_lines(netlist, cell="vco_tank"):
    """{transistor: (drain, gate, [(instance, source, body, model and parameters)])} of the tank's pair
    halves (pair_outp, pair_outn) and tail, found by their terminals.

    A drawn transistor is split into fingers and halves that the extractor numbers as it likes, so each
    device line is placed by its nets instead: a pair device has one diffusion on an output, its gate on
    the other and its other diffusion on the common source, and a tail device has its gate on the tail
    port and a diffusion on that source. Bank switches and the bits' inverters match neither. Drain and
    source are put in that order whatever order the extractor gave them."""
    ports, _ = subcircuit(netlist, cell)
    if len(ports) < 3:
        raise measure.MeasureError(f"{cell} has fewer than three ports")
    outp, outn, vtail = ports[:3]
    lines = transistors(netlist, cell).items()

    # PAIR
    pair = {outp: [], outn: []}
    for instance, (drain, gate, source, body, model) in lines:
        for side, other in ((outp, outn), (outn, outp)):
            if gate == other and side in (drain, source) and other not in (drain, source) and drain != source:
                pair[side].append((instance, source if drain == side else drain, body, model))
    if not pair[outp] or not pair[outn]:
        raise measure.MeasureError(f"{cell} has no pair device on {outp if not pair[outp] else outn}")
    commons = {common for side in pair.values() for _, common, _, _ in side}
    if len(commons) != 1:
        raise measure.MeasureError(f"the pair of {cell} has sources on {', '.join(sorted(commons))}, not one net")
    (common,) = commons

    # TAIL
    tail = [(instance, source if drain == common else drain, body, model)
            for instance, (drain, gate, source, body, model) in lines
            if gate == vtail and common in (drain, source) and drain != source]
    if not tail:
        raise measure.MeasureError(f"{cell} has no tail device from {common} with its gate on {vtail}")
    return {"pair_outp": (outp, outn, pair[outp]), "pair_outn": (outn, outp, pair[outn]),
            "tail": (common, vtail, tail)}


def tank_transistors(netlist, cell="vco_tank"):
    """{transistor: (drain, gate, source, body, {model and parameters: count})} of the tank's pair halves
    and tail, each distinct device line counted as often as it occurs."""
    found = {}
    for name, (drain, gate, parts) in tank_lines(netlist, cell).items():
        sources, bodies = {each[1] for each in parts}, {each[2] for each in parts}
        if len(sources) != 1 or len(bodies) != 1:
            raise measure.MeasureError(f"the devices of {name} in {cell} differ in source or body")
        counts = {}
        for _, _, _, model in parts:
            counts[model] = counts.get(model, 0) + 1
        found[name] = (drain, gate, sources.pop(), bodies.pop(), counts)
    return found


def without_devices(raw, prefix, instances):
    """Output noise power density of a noise raw file less the whole contribution of each instance under
    the hierarchical prefix (xtank for m.xtank.x0...)."""
    total = group_noise(raw)[0]
    wanted = {instance.lower() for instance in instances}
    found = set()
    for name, values in raw.items():
        match = re.fullmatch(rf"onoise\.m\.{re.escape(prefix)}\.([^.]+)\.[^.]+", name)
        if match and match.group(1) in wanted:
            if not np.all(np.isfinite(values)):
                raise measure.MeasureError(f"{name} is not finite")
            total = total - values ** 2
            found.add(match.group(1))
    if found != wanted:
        raise measure.MeasureError(f"no noise of {', '.join(sorted(wanted - found))} under {prefix}")
    if np.any(total <= 0):
        raise measure.MeasureError("the noise left is not positive")
    return total


def inductance(netlist, cell="coil_pi"):
    """Sum of the inductors of a cell, in H (the coil's differential inductance)."""
    _, body = subcircuit(netlist, cell)
    total = 0.0
    for line in body:
        words = line.split()
        if words[0][0] in "Ll" and len(words) >= 4:
            total += spice_number(words[3])
    if total <= 0:
        raise measure.MeasureError(f"{cell} has no inductor")
    return total


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise measure.MeasureError(f"{text!r} is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale



# NOISE AT THE BIAS POINTS
# Each transistor of the pair and tail is copied once for each bias point, its terminals held by sources
# at the cycle's voltages, so .noise gives its drain current noise there. The coil and the bank give the
# noise current into a held tank node, the AAC its output current with the held node held and its
# detectors balanced by a slow bench loop, and the varactor the noise on its gates. No KLU: it breaks
# .noise.

LOOP_FREQUENCY = 10e3       # the amplifier's transconductance is read here, under the lock gear's bandwidth
DETECTORS = ("detp", "detn")

COPIES_DECK = """
.options sparse
vin noise_in 0 0 ac 1
rin noise_in 0 1k
{copies}

.control
set filetype=ascii
op
{prints}
write {name}_op.raw
noise v(copies_out) vin lin 1 {offset} {offset} 1
setplot noise1
write {name}_copies.raw
.endc
"""

BLOCKS_DECK = """
.options sparse
vin noise_in 0 0 ac 1
rin noise_in 0 1k

* COIL AND BANK, TANK NODES HELD AT VDD
vcoil_p coil_p 0 {vdd}
vcoil_n coil_n 0 {vdd}
vcoil_ct coil_ct 0 {vdd}
xcoil coil_p coil_n coil_ct 0 coil_pi
hcoil coil_out 0 vcoil_p 1
vbank_p bank_p 0 {vdd}
vbank_n bank_n 0 {vdd}
{bits}
* The pair and tail sit in the tank too, held off. Their devices still add noise at the carrier through
* their junctions and body resistors, which is taken off the total so that the figure is the bank's.
vbank_tail bank_tail 0 0
xtank bank_p bank_n bank_tail bank_b0 bank_b1 bank_b2 bank_b3 bank_b4 bank_b5 vdd 0 vco_tank
hbank bank_out 0 vbank_p 1

* BIAS, AAC AND VARACTOR
vdd vdd 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vfast fast 0 0
xbias en ib_aac ib_div2 ib_conv ib_buf iref_cp vvar vdd 0 bias_beta
xload_div2 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_conv ib_conv ib_conv 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xload_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
vaac_p aac_p 0 {vdd}
vaac_n aac_n 0 {vdd}
vaac_held aac_source 0 {held}
vaac_sense aac_source aac_tail 0
xaac aac_p aac_n aac_tail en hold fast ib_aac vdd 0 aac
* A differential current into the detector nodes stands in for the swing. It is set by a bench loop
* that holds the AAC's output current at zero, and filtered to 0.16 Hz so that it is open at the offset.
baac_sense aac_loop 0 v={{-1e10 * i(vaac_sense)}}
raac_loop aac_loop aac_filtered 1meg
caac_loop aac_filtered 0 1
baac_p 0 xaac.{detp} i={{20u * (1 + tanh(v(aac_filtered)))}}
baac_n xaac.{detn} 0 i={{20u * (1 + tanh(v(aac_filtered)))}}
haac aac_out 0 vaac_sense 1
* An AC current into the detectors gives the amplifier's transconductance from its inputs v3 and v2
* to the output current, with the loop open below the bench loop's 0.16 Hz.
iaac_ac_p 0 xaac.{detp} dc 0 ac 1n
iaac_ac_n xaac.{detn} 0 dc 0 ac 1n
vvar_p var_p 0 {vdd}
vvar_n var_n 0 {vdd}
vvar_ctrl var_ctrl 0 {vmid}
xvaractor var_p var_n var_ctrl vvar vdd 0 vco_varactor
bvar var_out 0 v={{({gates}) / {tuned}}}

.control
set filetype=ascii
op
let aac_current = i(vaac_sense)
write {name}_op.raw
ac lin 1 {loop_frequency} {loop_frequency}
let aac_gm = i(vaac_sense) / (v(xaac.v3) - v(xaac.v2))
let aac_gm_real = real(aac_gm)
let aac_gm_imag = imag(aac_gm)
print aac_gm_real aac_gm_imag
noise v(coil_out) vin lin 2 {offset} {carrier} 1
setplot noise1
write {name}_coil.raw
noise v(bank_out) vin lin 2 {offset} {carrier} 1
setplot noise3
write {name}_bank.raw
noise v(aac_out) vin lin 2 {offset} {carrier} 1
setplot noise5
write {name}_aac.raw
noise v(var_out) vin lin 2 {offset} {carrier} 1
setplot noise7
write {name}_varactor.raw
.endc
"""


def op_values(path):
    """{vector: value} of an operating-point raw file, without ngspice's v() and i() around the names."""
    return {re.sub(r"^[vi]\((.*)\)$", r"\1", key.lower()): float(value[0]) for key, value in read_raw(path).items()}


def copies_noise(setting, name, sets):
    """(tank transistors, [{transistor: white and flicker drain noise at OFFSET, gm, vth, id, each at every
    bias point}] for each set of bias points).

    Each distinct device line of a transistor is copied once and counted as often as it occurs, and the
    transistor's noise, gm and current are the sums over its lines, its threshold their mean."""
    devices = tank_transistors(Path(setting["netlist"]).read_text())
    vdd = setting["vdd"]
    copies, prints, index = [], [], {}
    for number, bias in enumerate(sets):
        levels = dict(bias, vss=np.zeros(BIAS_POINTS), vdd=np.full(BIAS_POINTS, vdd))
        for device, (drain, gate, source, body, parts) in devices.items():
            for model, count in parts.items():
                for phase in range(BIAS_POINTS):
                    tag = f"c{len(index)}"
                    index[tag] = (number, device, phase, count)
                    nets = []
                    for role, net in zip("dgsb", (drain, gate, source, body)):
                        if net not in levels:
                            raise measure.MeasureError(f"vco_tank net {net} has no bias waveform")
                        copies.append(f"v{tag}{role} {tag}{role} 0 {levels[net][phase]:.5f}")
                        nets.append(f"{tag}{role}")
                    copies.append(f"x{tag} {' '.join(nets)} {model}")
                    previous = f"chain{len(index) - 1}" if len(index) > 1 else "0"
                    copies.append(f"h{tag} chain{len(index)} {previous} v{tag}d 1")
                    device_name = f"m.x{tag}.m{model.split()[0]}"
                    prints += [f"let gm_{tag} = @{device_name}[gm]", f"let vth_{tag} = @{device_name}[vth]",
                               f"let id_{tag} = @{device_name}[id]"]
    copies.append(f"vcopies_out copies_out chain{len(index)} 0")
    ngspice.run(setting, name, COPIES_DECK.format(copies="\n".join(copies), prints="\n".join(prints), name=name,
                                                  offset=OFFSET))
    folder = Path(setting["folder"])
    values = op_values(folder / f"{name}_op.raw")
    contributions = split_contributions(read_raw(folder / f"{name}_copies.raw"), r"onoise\.m\.x(c\d+)\.[^.]+")
    if set(contributions) != set(index):
        raise measure.MeasureError("the noise run lost a device copy")
    found = []
    for number in range(len(sets)):
        noise = {}
        for device in devices:
            noise[device] = summed_copies(
                (phase, count, contributions[tag][0][0], contributions[tag][1][0], values[f"gm_{tag}"],
                 values[f"vth_{tag}"], values[f"id_{tag}"])
                for tag, (each, owner, phase, count) in index.items() if (each, owner) == (number, device))
        found.append(noise)
    return devices, found


def summed_copies(records):
    """White and flicker noise, gm, vth and id at every bias point of one transistor, from (phase, count,
    total noise, flicker noise, gm, vth, id) of each copy: sums over its lines, with vth as their mean."""
    total, flicker, gm, vth, current, counts = (np.zeros(BIAS_POINTS) for _ in range(6))
    for phase, count, *figures in records:
        for array, value in zip((total, flicker, gm, vth, current), figures):
            array[phase] += count * value
        counts[phase] += count
    if np.any(counts == 0):
        raise measure.MeasureError("a transistor has no copy at some bias point")
    return {"white": total - flicker, "flicker": flicker, "gm": gm, "vth": vth / counts, "id": current}


def blocks_noise(setting, name, code, held, frequency):
    """Noise of the coil and the bank at code (current into a held tank node at the carrier, A^2/Hz), and
    the (total, flicker) spectra at OFFSET of the AAC's output current with the held node at `held` and of
    the varactor's gates.

    Kvco is measured on the segments whose wells are on vctrl, so each gate is given an equal share of it,
    and so is the gate of a segment with its well elsewhere. The varactor's output is the sum of the gate
    voltages over the number of tuned gates, whose spectrum times Kvco squared is the frequency's."""
    netlist = Path(setting["netlist"]).read_text()
    ports, _ = subcircuit(netlist, "vco_varactor")
    varactors = transistors(netlist, "vco_varactor").values()
    gates = [gate for _, gate, _, _, _ in varactors]
    tuned = [gate for _, gate, _, body, _ in varactors if body == ports[2]]
    if not tuned:
        raise measure.MeasureError("no varactor gate has its well on vctrl")
    _, aac_body = subcircuit(netlist, "aac")
    if not all(any(node in line.split() for line in aac_body) for node in DETECTORS):
        raise measure.MeasureError(f"the AAC has no detector nodes {' and '.join(DETECTORS)}")
    vdd = setting["vdd"]
    bits = "\n".join(f"vbank_b{bit} bank_b{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(6))
    body = BLOCKS_DECK.format(vdd=vdd, vmid=oscillator.presets(vdd)[2], held=f"{held:.5f}", bits=bits,
                              loop_frequency=LOOP_FREQUENCY,
                              detp=DETECTORS[0], detn=DETECTORS[1], name=name, tuned=len(tuned),
                              gates=" + ".join(f"v(xvaractor.{gate})" for gate in gates),
                              offset=OFFSET, carrier=f"{frequency:.6e}")
    text = ngspice.run(setting, name, body)
    folder = Path(setting["folder"])
    printed = ngspice.values(text)
    if "aac_gm_real" not in printed or "aac_gm_imag" not in printed:
        raise measure.MeasureError("the AAC's transconductance was not printed")
    transconductance = complex(printed["aac_gm_real"], printed["aac_gm_imag"])
    if transconductance.real <= 0:
        raise measure.MeasureError(f"the AAC's transconductance of {transconductance:.3g} S is not positive")
    if abs(op_values(folder / f"{name}_op.raw").get("aac_current", math.inf)) > 10e-9:
        raise measure.MeasureError("the AAC's detectors could not be balanced in the noise deck")
    groups = {part: group_noise(read_raw(folder / f"{name}_{part}.raw")) for part in ("coil", "aac", "varactor")}
    quiet = [instance for _, _, parts in tank_lines(netlist).values() for instance, _, _, _ in parts]
    bank = without_devices(read_raw(folder / f"{name}_bank.raw"), "xtank", quiet)
    return {"coil": float(groups["coil"][0][1]), "bank": float(bank[1]),
            "aac": (float(groups["aac"][0][0]), float(groups["aac"][1][0])), "aac_gm": abs(transconductance),
            "varactor": (float(groups["varactor"][0][0]), float(groups["varactor"][1][0]))}


def noise_run(setting, name, sets, code, held, frequency, blocks=None):
    """The pair and tail copies at each set of bias points, with the blocks' noise run or reused."""
    devices, found = copies_noise(setting, f"{name}_copies", sets)
    blocks = blocks or blocks_noise(setting, f"{name}_blocks", code, held, frequency)
    return dict(blocks, devices=devices, sets=found)


