"""Sensor model printout."""

import sys

from aracs.model import InputError, budgets, kcl, measured, show, transfer


def say(text=""):
    print(text, flush=True)


def paper_results():
    """Print equations (1) to (7) at 100 mA and the peak-current comparison."""
    say("Paper KCL, equations (1) to (7), i_L = 100 mA, i_M1A = i_M1B = 10 uA, R = 2 kohm, K = 1000")
    result = kcl.solve(0.1, 10e-6, 10e-6, 1000, 2000.0)
    for name, unit in (("i_MS", "uA"), ("i_MP1", "mA"), ("i_L", "mA"), ("i_M3", "uA"),
                       ("i_M3_eq5", "uA"), ("v_sense", "V"), ("v_sense_eq7", "V"), ("R_m", "V/A")):
        say(f"kcl: {name} = {show(result[name], unit, 6)}")

    say()
    say("Peak current, section 3.3 against equation (20)")
    peak = kcl.peak_comparison()
    say(f"peak: claimed {show(peak['claimed'], 'mA')}, 1.2 V across 1 uH for "
        f"{show(peak['on_time'], 'ns')} gives {show(peak['computed'], 'mA')}")
    say(f"peak: the claim is {peak['claim_over_computed']:.3g} times the computed value "
        f"and needs {show(peak['time_for_claim'], 'ns')} at 1.2 V")


def transfer_results(sensor, tags):
    """Print the transfer function of the drawn sensor."""
    say()
    say("Transfer function, design.py sizes, res_xhigh_po at the kit card's tt values")
    say(f"transfer: K = {sensor.ratio:g}, R_on = {show(sensor.switch_resistance, 'ohm')}{tags('switch_resistance')}")
    say(f"transfer: R_s = {show(sensor.sense_resistance, 'ohm')}, ladder unit = "
        f"{show(sensor.unit_resistance, 'ohm')}")
    say(f"transfer: replica R_p = {sensor.replica_ratio:g} x K R_on = {show(sensor.pedestal_resistance, 'ohm')}"
        f"{tags('switch_resistance')}")
    r_eff = transfer.effective_resistance(sensor.sense_resistance, sensor.unit_resistance, sensor.units)
    say(f"transfer: R_eff = R_s || {sensor.units} units = {show(r_eff, 'ohm')}")
    found = transfer.pedestal_split(sensor)
    say(f"transfer: {sensor.a_fraction:.4g} of M1B's fingers on A, slope I_b / g_m = "
        f"{show(sensor.slope_voltage, 'mV')}{tags('m1_transconductance')}")
    say(f"transfer: replica carries {show(found.replica_current, 'uA')} of I_b, V_p = I_rep R_p = "
        f"{show(found.replica_drop, 'mV')}{tags('switch_resistance')}")
    say(f"transfer: B under A, V_pe = {show(found.pedestal_voltage, 'mV')}{tags('switch_resistance')}")
    pedestal = transfer.pedestal_current(sensor)
    verdict = "meets" if pedestal >= transfer.PEDESTAL_FLOOR else "MISSES"
    say(f"transfer: I_p = V_pe / (K R_on) - I_b + I_b / K = {show(pedestal, 'uA')} >= "
        f"{show(transfer.PEDESTAL_FLOOR, 'uA')}, {verdict}")

    say("transfer: code  ratio   gain V/A  error %  R_tap ohm")
    for code in range(transfer.CODES):
        say(f"transfer: {code:4d}  {transfer.tap_ratio(code, sensor.units, sensor.base):.4f}  "
            f"{transfer.gain(code, sensor):8.4f}  {transfer.gain_error_pct(code, sensor):+7.2f}  "
            f"{transfer.tap_resistance(code, sensor):9.1f}")

    code = sensor.reset_code
    say(f"transfer: reset code {code}: zero reading = {show(transfer.zero_reading(code, sensor), 'mV')}, "
        f"offset = {show(transfer.offset(code, sensor), 'mA')}{tags('switch_resistance')}")
    say(f"transfer: reset code {code}: v_out at 100 mA = {show(transfer.v_out(0.1, code, sensor), 'mV')}, "
        f"static bench fails under {show(transfer.open_loop_threshold(code, sensor), 'mV')} at zero")


def growth_results(bias, curves, sensor, slopes):
    """Print the replica's growth at every corner of the device tables and return the growths.

    slopes maps a corner to the pair's I / g_m there.
    """
    say()
    say("Replica growth, device tables of section replica, M1B divided between sp and A")
    if abs(bias - sensor.bias_current) > 1e-6 * sensor.bias_current:
        raise InputError(f"replica: tables at I_b = {show(bias, 'uA')}, "
                         f"the sensor runs {show(sensor.bias_current, 'uA')}")
    growths = {}
    say("growth: corner  R_p 0 mA  R_p 100 mA  I_p 0 mA  I_p 100 mA  gain %  linearity %  "
        "wells on sources gain %  fixed V_p gain %")
    for corner, (unit_current, replica_drop, wells_on_sources) in curves.items():
        if corner not in slopes:
            raise InputError(f"replica: no slope of the pair at {corner} in section headroom")
        split = {"a_fraction": sensor.a_fraction, "slope": slopes[corner]}
        growth = transfer.replica_growth(unit_current, replica_drop, bias, sensor.ratio, **split)
        plain = transfer.replica_growth(unit_current, wells_on_sources, bias, sensor.ratio, **split)
        fixed = transfer.replica_growth(unit_current, transfer.fixed_drop(replica_drop), bias, sensor.ratio,
                                        **split)
        first, last = growth.points[0], growth.points[-1]
        say(f"growth: {corner:6s}  {first.pedestal_resistance:8.1f}  {last.pedestal_resistance:10.1f}  "
            f"{first.pedestal * 1e6:8.3f}  {last.pedestal * 1e6:10.3f}  {growth.gain * 100:+6.3f}  "
            f"{growth.linearity * 100:11.3f}  {plain.gain * 100:+23.3f}  {fixed.gain * 100:+16.2f}")
        growths[corner] = growth
    return growths


def tree_results(data):
    """Print section tree: the worst code of every corner and current, and every code at tt."""
    say()
    say("Tap tree, output time constant of the passive part, section tree")
    try:
        load = measured.tree_load(data)
        corners = measured.tree_corners(data)
        codes = measured.tree_codes(data)
    except InputError as error:
        print(f"model: error: tree: {error}", file=sys.stderr)
        say(f"tree: cannot show, {error}")
        return
    say(f"tree: {show(load, 'fF')} on out")
    say("tree: corner  i_L mA  worst code  tau_out ns  R_source ohm  R_tap ohm  R_tree ohm  C_eff fF")
    for corner, points in corners.items():
        for point, terms in points.items():
            values = measured.values(terms)
            say(f"tree: {corner:6s}  {point[:-2]:>6s}  {values['worst_code']:10.0f}  {values['tau_out'] * 1e9:10.3f}  "
                f"{values['r_source']:12.0f}  {values['r_tap']:9.0f}  {values['r_tree']:10.0f}  "
                f"{values['c_eff'] * 1e15:8.1f}")
    points = list(codes)
    say("tree: code  " + "  ".join(f"tau_out at {point[:-2]} mA, tt, ns" for point in points))
    for code in measured.TREE_CODES:
        say(f"tree: {code:4d}  " + "  ".join(f"{codes[point][code] * 1e9:25.3f}" for point in points))


def budget_results(sensor, terms, pending, loop_points, headroom, growths, data):
    """Print every budget and return those that miss on measured inputs only or cannot run."""
    misses = []

    # Print a budget that cannot run as a miss and go on with the others
    def report(name, title, make):
        say()
        say(title)
        try:
            budget = make()
        except InputError as error:
            print(f"model: error: {title}: {error}", file=sys.stderr)
            say(f"{name}: cannot run, {error}")
            misses.append(name)
            return
        for line in budget.lines(pending):
            say(line)
        if not budget.meets and not (budget.inputs & pending):
            misses.append(budget.name)

    offset_terms = dict(terms, bias_current=sensor.bias_current, pedestal_current=transfer.pedestal_current(sensor))
    report("offset", "Offset budget, one sigma", lambda: budgets.offset_budget(offset_terms, sensor.ratio))

    report("pedestal", "Pedestal budget, replica over 0 to 100 mA", lambda: budgets.pedestal_budget(growths))

    points = {name: measured.values(point) for name, point in loop_points.items()}
    report("settling", "Settling budget, step bench at tt, four series stages and the slew of g6",
           lambda: budgets.settling_budget(points, measured.values(measured.settling_terms(data)),
                                           measured.tree_codes(data), sensor.ratio, load=measured.tree_load(data)))

    report("headroom", "Headroom budget, V_DS - V_DSAT at 100 mA", lambda: budgets.headroom_budget(headroom))

    report("pair", "Pair offset with the g1 driver and M1B divided between sp and A, V(sp) - V(b) at zero current",
           lambda: budgets.pair_offset_budget(measured.pair_points(data), terms.get("driver_resistance")))

    currents = {"vdda": terms.get("vdda_current"), "ibias": terms.get("ibias_current"),
                "vin": transfer.vin_excess_current(0.1, sensor)}
    report("supply", "Supply budget, beyond the inductor current at 100 mA", lambda: budgets.supply_budget(currents))
    return misses


def pair_slopes(data):
    """Return {corner: I / g_m} of M1B's first finger at zero current in section headroom."""
    slopes = {}
    for corner, point in measured.pair_points(data).items():
        current = abs(point["m1b"]["id"])
        g_m = point["m1b"]["gm"]
        if current <= 0 or g_m <= 0:
            raise InputError(f"headroom/{corner}/zero/m1b: I_D {current:g} A and g_m {g_m:g} S give no slope")
        slopes[corner] = current / g_m
    return slopes


def sources(data, path):
    """Print the run behind every section of the data file."""
    say(f"Measured terms from {path}")
    for name in measured.SECTIONS:
        block = data[name]
        run = f"; run {block['run']}" if "run" in block else f", {block['time']}"
        say(f"measured: {name}: {block['command']}{run}")


def report(path):
    data = measured.read(path)
    entries = measured.terms(data)
    bias, curves = transfer.replica_curves(data)
    loop_points = measured.loop_points(data)
    headroom = measured.headroom_points(data)
    terms = measured.values(entries)
    pending = measured.placeholders(entries)
    for name, point in loop_points.items():
        pending |= measured.placeholders(point, f"{name}/")
    # Tag the settling terms not measured yet, and leave a garbled section to its budget
    try:
        pending |= measured.placeholders(measured.settling_terms(data))
    except InputError:
        pass
    if "vdda_current" in pending:
        pending.add("supply/vdda")
    if "ibias_current" in pending:
        pending.add("supply/ibias")
    if "switch_resistance" in pending:
        pending.add("supply/vin")

    def tags(name):
        return "  (placeholder)" if name in pending else ""

    sources(data, path)
    say()
    paper_results()
    sensor = transfer.nominal(terms["switch_resistance"],
                              slope_voltage=transfer.BIAS_CURRENT / terms["m1_transconductance"])
    transfer_results(sensor, tags)
    # Leave a growth that cannot run to the pedestal budget, which then says so
    try:
        growths = growth_results(bias, curves, sensor, pair_slopes(data))
    except InputError as error:
        print(f"model: error: replica growth: {error}", file=sys.stderr)
        say(f"growth: cannot run, {error}")
        growths = {}
    tree_results(data)
    misses = budget_results(sensor, terms, pending, loop_points, headroom, growths, data)

    say()
    if misses:
        say(f"model: measured inputs miss in {', '.join(misses)}")
        return 1
    say("model: no budget misses on measured inputs alone; placeholder verdicts are marked")
    return 0


def main(path=measured.DATA):
    try:
        return report(path)
    except InputError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
