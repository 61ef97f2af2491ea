import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


class NoiseError(ValueError):
    """A spectrum or a figure that can't be used as given."""


def _positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise NoiseError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be finite and positive, not {value!r}")
    return float(value)


def _not_negative(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise NoiseError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value) or value < 0:
        raise NoiseError(f"{name} must be finite and not negative, not {value!r}")
    return float(value)


def thermal_energy(temp_c):
    """kT in joules at a temperature in degrees Celsius."""
    kelvin = float(temp_c) + ZERO_CELSIUS
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise NoiseError(f"temperature {temp_c!r} C is below absolute zero or not a number")
    return BOLTZMANN * kelvin


def integrate_psd(frequencies, densities, f_low, f_high):
    """Power in V^2 of a density in V/sqrt(Hz), power law between points, from f_low to f_high."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise NoiseError(f"{len(frequencies)} frequencies against {len(densities)} densities")
    for index, (frequency, density) in enumerate(zip(frequencies, densities)):
        _positive(f"frequency {index}", frequency)
        _not_negative(f"density at {frequency} Hz", density)
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise NoiseError("frequencies do not rise")
    # ngspice's log grid ends a few ulp off its stop frequency
    if abs(f_low / frequencies[0] - 1) < 1e-9:
        f_low = frequencies[0]
    if abs(f_high / frequencies[-1] - 1) < 1e-9:
        f_high = frequencies[-1]
    if not frequencies[0] <= f_low < f_high <= frequencies[-1]:
        raise NoiseError(f"{f_low} to {f_high} Hz is not inside the spectrum, "
                         f"{frequencies[0]} to {frequencies[-1]} Hz")

    total = 0.0
    for f1, f2, d1, d2 in zip(frequencies, frequencies[1:], densities, densities[1:]):
        start, stop = max(f1, f_low), min(f2, f_high)
        if stop <= start:
            continue
        s1, s2 = d1 * d1, d2 * d2
        if s1 == 0 or s2 == 0:
            slope = (s2 - s1) / (f2 - f1)
            total += (s1 + slope * (start - f1) + s1 + slope * (stop - f1)) / 2 * (stop - start)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        at_start = s1 * (start / f1) ** exponent
        if abs(exponent + 1) < 1e-9:
            total += at_start * start * math.log(stop / start)
        else:
            total += at_start * start / (exponent + 1) * ((stop / start) ** (exponent + 1) - 1)
    return total


def first_transition(decision):
    """Divider operations up to decision k when every earlier bit is 0 (VIN near 1 LSB)."""
    if not isinstance(decision, int) or not 1 <= decision <= 8:
        raise NoiseError(f"decision {decision!r} is not 1 to 8")
    return ["subtract"] + ["add"] * (decision - 1)


def divider_weights(operations):
    """Charge reaching Cf per unit charge of each frozen noise source, up to the last operation.

    Sources: "reference" (C1 charged to VREF), "share k" (charge moved from C1 to C2 as the share
    switch of bit k opens), "empty k" (left on C2 after it is emptied on VSS following a subtract,
    or at the end of acquisition for k = 0) and "dump k" (left on C2 as its T plate leaves VSS in
    the dump of an add). A positive weight moves OUT up.
    """
    def add_into(total, part, scale):
        for source, weight in part.items():
            total[source] = total.get(source, 0.0) + scale * weight

    c1 = {"reference": 1.0}
    c2 = {"empty 0": 1.0}
    delivered = {}
    for bit, operation in enumerate(operations, 1):
        pair = {}
        add_into(pair, c1, 0.5)
        add_into(pair, c2, 0.5)
        shared = f"share {bit}"
        before = c2
        c1 = dict(pair)
        add_into(c1, {shared: 1.0}, -1.0)
        c2 = dict(pair)
        add_into(c2, {shared: 1.0}, 1.0)

        if operation == "subtract":
            add_into(delivered, c2, -1.0)
            add_into(delivered, before, 1.0)
            c2 = {f"empty {bit}": 1.0}
        elif operation == "add":
            add_into(delivered, c2, 1.0)
            add_into(delivered, {f"dump {bit}": 1.0}, -1.0)
            c2 = {f"dump {bit}": 1.0}
        else:
            raise NoiseError(f"operation {operation!r} of bit {bit} is neither subtract nor add")
    return {source: weight for source, weight in delivered.items() if weight != 0.0}


# Measured inputs, each an rms voltage over the analysed band:
#   ota_az            inn against VG in auto-zero, what Coz freezes
#   ota_share         across C2 in a subtract share, frozen as the share switch opens
#   ota_dump          across C2 in the dump of an add, frozen as its T plate opens
#   ota_release       comparator threshold frozen as its offset storage opens, from the OTA
#   ota_decision      comparator input at the strobe, from the OTA
#   switch_release    comparator threshold frozen, from the switches and sources around the OTA
#   switch_decision   comparator input at the strobe, from the same
#   comp_preamp       comparator input at the strobe, from the comparator
#   comp_storage      comparator threshold frozen, from the comparator
# Each comparator figure is referred to the comparator's input, which is OUT.
MEASURED = ("ota_az", "ota_share", "ota_dump", "ota_release", "ota_decision", "switch_release",
            "switch_decision", "comp_preamp", "comp_storage")


def input_referred(measured, temp_c, unit_cap, decision=8, vref=2.0):
    """Each noise term in LSB rms at VIN for decision k on the first-transition path, and the total.

    Cs = C1 = C2 = Cu, Cf = Coz = 2 Cu, so OUT moves by VIN/2. What Coz freezes reaches decision k
    with the gain 3 + k of the error budget, which ignores the 3 parts that the comparator's own
    storage removes.
    """
    missing = [name for name in MEASURED if name not in measured]
    if missing:
        raise NoiseError(f"missing measurement: {', '.join(missing)}")
    values = {name: _not_negative(name, measured[name]) for name in MEASURED}
    unit = _positive("unit capacitance", unit_cap)
    lsb = _positive("VREF", vref) / 256
    kt = thermal_energy(temp_c)
    operations = first_transition(decision)
    weights = divider_weights(operations)

    # KT/C, AS CHARGE ON THE UNIT
    charge_variance = {"reference": kt * unit, "share": kt * unit / 2, "empty": kt * unit,
                       "dump": kt * unit}
    share = sum(weight ** 2 * charge_variance[source.split()[0]]
                for source, weight in weights.items() if source.split()[0] in ("reference", "share"))
    transfer = sum(weight ** 2 * charge_variance[source.split()[0]]
                   for source, weight in weights.items() if source.split()[0] in ("empty", "dump"))
    out_to_vin = 2.0
    az_gain = 3 + decision

    # TERMS AT VIN
    terms = {
        "kt_sample": math.sqrt(kt / unit),
        "kt_az": az_gain * math.sqrt(kt / (2 * unit)),
        "kt_share": math.sqrt(share) / unit,
        "kt_transfer": math.sqrt(transfer) / unit,
        "ota_az": az_gain * values["ota_az"],
        "ota_transfer": math.sqrt(
            sum(weights.get(f"share {bit}", 0.0) ** 2 * values["ota_share"] ** 2
                for bit, operation in enumerate(operations, 1) if operation == "subtract")
            + sum(weights.get(f"dump {bit}", 0.0) ** 2 * values["ota_dump"] ** 2
                  for bit, operation in enumerate(operations, 1) if operation == "add")),
        "ota_release": out_to_vin * values["ota_release"],
        "ota_decision": out_to_vin * values["ota_decision"],
        "switch": out_to_vin * math.hypot(values["switch_release"], values["switch_decision"]),
        "comp": out_to_vin * values["comp_preamp"],
        "comp_storage": out_to_vin * values["comp_storage"],
    }
    result = {name: value / lsb for name, value in terms.items()}
    result["in_rms"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result
