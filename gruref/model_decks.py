"""ngspice decks of the model bench: block runs, whole-circuit runs and model runs."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TIE_CELLS = ("sg13g2_tiehi", "sg13g2_tielo")

# order of the model's and the top level's ports after vdd vss range vref
MIDDLE_CODE = "hi lo lo lo lo lo lo hi lo lo lo lo lo lo"
# PD low: the reference runs
PD_LOW = "lo"


def kit_subckts(kit_file, names):
    """Return the named subcircuits of a kit netlist, each from .subckt to .ends."""
    text = Path(kit_file).read_text().splitlines()
    found = {}
    current = None
    for line in text:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in names:
            current = words[1]
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{kit_file}: no subcircuit {', '.join(missing)}")
    return "\n".join("\n".join(found[name]) for name in names) + "\n"


def preamble(title, header, netlist, top=True):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if top:
        lines += [f".include {ROOT / 'ip/gruref.sp'}",
                  f".include {ROOT / 'benches/harness.sp'}",
                  ".include ties.spice"]
    return "\n".join(lines) + "\n"


def control(body):
    return ".control\nset num_threads=1\nset wr_singlescale\n" + body.strip("\n") + "\n.endc\n.end\n"


def vbe_guess(temp):
    """Rough VBE1 at the branch current, the middle of the first balance sweep."""
    return 0.6 - 1.75e-3 * (temp - 27)


def current_guess(temp):
    """Rough branch current, for the string measurement, which is linear in it."""
    return 1.556e-6 * (1 + 2.4e-3 * (temp - 27))


def core_deck(header, netlist, temps, vdd):
    """Core alone: balance, balance with nb 1 mV above na, and the string at four codes."""
    netlist_part = f"""
Vab ab 0 0.6
Vna ab na 0
Vnb ab nb 0
Iforce 0 top 1u
Xcore na nb top t050 sw6 sw5 sw4 sw3 sw2 sw1 sw0 0 gruref_core
Vsw6 sw6 0 0
Vlow low 0 {vdd}
{chr(10).join(f"Vsw{bit} sw{bit} low 0" for bit in range(6))}
"""
    blocks = []
    for temp in temps:
        guess = vbe_guess(temp)
        blocks.append(f"""
option temp={temp}
alter vnb dc = 0
alter iforce dc = {current_guess(temp):.6g}
dc vab {guess - 0.09:.4f} {guess + 0.09:.4f} 4m
let unbalance = i(vna) - i(vnb)
meas dc m_coarse find v(ab) when unbalance=0 cross=last
let low = m_coarse - 2m
let high = m_coarse + 2m
set low = $&low
set high = $&high
destroy all
dc vab $low $high 0.1m
let unbalance = i(vna) - i(vnb)
let branch = i(vna)
meas dc m_vbal find v(ab) when unbalance=0 cross=last
meas dc m_ibal find branch when unbalance=0 cross=last
set vbal = $&m_vbal
set ibal = $&m_ibal
destroy all

* nb 1 mV above na
alter vnb dc = -1e-3
dc vab $low $high 0.1m
let unbalance = i(vna) - i(vnb)
let branch = i(vna)
meas dc m_ioff find branch when unbalance=0 cross=last
set ioff = $&m_ioff
destroy all
alter vnb dc = 0

* string per ampere at codes 127, 63, 64 and 0, in the order of the sweep
alter vab dc = $vbal
dc vsw6 0 {vdd} {vdd} vlow 0 {vdd} {vdd}
let per_amp = v(top) / {current_guess(temp):.6g}
let tap_per_amp = v(t050) / {current_guess(temp):.6g}
let r127 = per_amp[0]
let r63 = per_amp[1]
let r64 = per_amp[2]
let r0 = per_amp[3]
let t64 = tap_per_amp[2]
echo "{temp} $vbal $ibal $ioff $&r64 $&t64 $&r0 $&r63 $&r127" >> fit_core.dat
destroy all
""")
    title = "gruref model fit: core alone over temperature, na and nb held apart by a source"
    body = "option klu pivrel=0.5 reltol=1e-6\nshell rm -f fit_core.dat\n" + "".join(blocks)
    return preamble(title, header, netlist, top=False) + netlist_part + control(body)


def amp_deck(header, netlist, core_rows, vdd):
    """Amplifier and output mirror with the core replaced by sources at its balance."""
    netlist_part = f"""
Vdd vdd 0 {vdd}
Vna na 0 0.6
Vnb nb 0 0.6
Vtop top 0 0.8
Vt050 t050 0 0.5
Vrange range 0 {vdd}
Rvref vref 0 1e12
Xamp vdd 0 nb na gamp vcas nbias 0 gruref_amp
Vtie gamp g 0
Vg g 0 0.6
Xout vdd 0 g vcas na nb top t050 range vref 0 gruref_output
"""
    blocks = []
    for row in core_rows:
        blocks.append(f"""
option temp={row['temp']}
alter vna dc = {row['vbal']}
alter vnb dc = {row['vbal']}
alter vtop dc = {row['top64']}
alter vt050 dc = {row['tap64']}
alter vg dc = 0.6

* gate voltage at the branch current, within 0.25 to 0.75 V of VSG, where every corner's working
* point lies (0.40 to 0.50 V); above G = 0.886 V at slow_cold, with M1 to M3 off, each point of a
* sweep from 0 V to VDD fell back on gmin and source stepping, more than 8 of the bench's 12
* minutes there (run md1)
dc vg {vdd - 0.75:.4f} {vdd - 0.25:.4f} 2m
meas dc m_coarse when i(vna)={row['ibal']} cross=last
let low = m_coarse - 4m
let high = m_coarse + 4m
set low = $&low
set high = $&high
destroy all
dc vg $low $high 0.01m
meas dc m_g when i(vna)={row['ibal']} cross=last
meas dc m_m1 find i(vna) at=m_g
meas dc m_m3 find i(vtop) at=m_g
let ratio = m_m3 / m_m1
set gate = $&m_g
set ratio = $&ratio
destroy all

* input difference at which the amplifier gives no output current
alter vg dc = $gate
dc vnb {row['vbal'] - 0.02} {row['vbal'] + 0.02} 0.1m
meas dc m_coarse when i(vtie)=0 cross=last
let low = m_coarse - 0.3m
let high = m_coarse + 0.3m
set low = $&low
set high = $&high
destroy all
dc vnb $low $high 1u
meas dc m_nb when i(vtie)=0 cross=last
let offset = m_nb - {row['vbal']}
set offset = $&offset
destroy all
echo "{row['temp']} $gate $ratio $offset" >> fit_amp.dat
""")
    title = "gruref model fit: amplifier offset and M3/M1 ratio, core replaced by sources"
    body = "option klu pivrel=0.5 reltol=1e-6\nshell rm -f fit_amp.dat\n" + "".join(blocks)
    return preamble(title, header, netlist, top=False) + netlist_part + control(body)


def whole_netlist(supply, range_value, dut="gruref", model_card=""):
    return f"""{model_card}
Vsup vsrc 0 {supply}
Erange rin 0 vsrc 0 {range_value}
Xh vsrc rin vdd range vref hi lo harness
{"Xdut" if dut == "gruref" else "Ndut"} vdd 0 range vref {MIDDLE_CODE} {PD_LOW} {dut}
"""


def ramp_deck(header, netlist, range_value, vdd_top, ramp, name):
    """Whole circuit, slow supply ramp from 0 V, VREF and supply current against time."""
    netlist_part = whole_netlist(f"PWL(0 0 {ramp} {vdd_top})", range_value)
    body = f"""
save v(vref) i(vsup) v(vdd)
tran {ramp / 500} {ramp}
let idd = -i(vsup)
wrdata {name} v(vdd) v(vref) idd
"""
    title = f"gruref model fit: whole circuit, supply ramp over {ramp * 1e6:g} us, range {range_value}"
    return preamble(title, header, netlist) + netlist_part + ".option method=gear reltol=1e-4\n" + control(body)


def compare_deck(header, netlist, range_value, temps, vdd, keep_temp):
    """Whole circuit over temperature: one power-up at the corner temperature after a 1 us supply
    step, then DC solves seeded with its last point, swept from there to each end of temps."""
    netlist_part = whole_netlist(f"DC {vdd} PWL(0 0 1u {vdd})", range_value)
    state = "let sense = v(xdut.xstart.vs)\nlet headroom = v(vdd) - v(xdut.g)\n" \
            "let pull = v(xdut.xstart.inj) - v(xdut.xstart.y)\nlet idd = -i(vsup)\n"
    body = [f"option temp={keep_temp}"]

    # the model's output pole is fitted to this step at the corner temperature
    if range_value == 1:
        body.append(f"""tran 0.1u 100u
wrdata compare_{range_value}_step v(vref)
destroy all""")

    # A 0.2 us step stalled at 0.63 us in an extracted npn13G2 at slow_cold, -20 C, 0.80 V range.
    body.append(f"""tran 0.1u 120u 119.5u 0.1u
set filetype=ascii
write compare_{range_value}_powerup.raw
let last = length(time) - 1
let vout = v(vref)[last]
let sense = v(xdut.xstart.vs)[last]
let headroom = v(vdd)[last] - v(xdut.g)[last]
let pull = v(xdut.xstart.inj)[last] - v(xdut.xstart.y)[last]
let idd = -i(vsup)[last]
echo "{keep_temp} $&vout $&sense $&headroom $&pull $&idd" > compare_{range_value}_powerup.dat
shell rm -f compare_{range_value}_dc.sp
shell python3 {ROOT / 'gruref/nodeset.py'} compare_{range_value}.sp compare_{range_value}_powerup.raw compare_{range_value}_dc.sp""")

    # each sweep in a fresh copy, from the power-up temperature outwards
    for end, step, name in ((min(temps), -1, "down"), (max(temps), 1, "up")):
        if end == keep_temp:
            continue
        body.append(f"""source compare_{range_value}_dc.sp
option reltol=1e-6
save v(vref) i(vsup) v(vdd) v(xdut.g) v(xdut.xstart.inj) v(xdut.xstart.y) v(xdut.xstart.vs)
dc temp {keep_temp} {end} {step}
{state}wrdata compare_{range_value}_{name}.dat v(vref) sense headroom pull idd""")
    title = f"gruref model bench: whole circuit over temperature, range {range_value}"
    return (preamble(title, header, netlist) + netlist_part
            + ".option method=gear reltol=1e-4\n" + control("\n\n".join(body)))


def startup_deck(header, netlist, range_value, vdd, ramp, name):
    """Whole circuit, supply ramp from 0 V as the startup bench drives it."""
    netlist_part = whole_netlist(f"PWL(0 0 {ramp} {vdd})", range_value)
    body = f"""
save v(vref)
tran 0.1u 200u 0 0.5u
wrdata {name} v(vref)
"""
    title = f"gruref model bench: whole circuit start-up from a {ramp * 1e6:g} us ramp"
    return preamble(title, header, netlist) + netlist_part + ".option method=gear reltol=1e-4\n" + control(body)


def model_card(name, parameters):
    """A .model card, four parameters a line, since ngspice refuses very long lines."""
    values = [f"{key}={value:.10g}" for key, value in sorted(parameters.items())]
    lines = [f".model {name} gruref_model"]
    lines += ["+ " + " ".join(values[start:start + 4]) for start in range(0, len(values), 4)]
    return "\n".join(lines)


def model_dc_deck(header, netlist, osdi, parameters, temps, vdd, range_value, name):
    """Model over temperature at one supply and range."""
    card = model_card("gm", parameters)
    netlist_part = whole_netlist(f"{vdd}", range_value, dut="gm", model_card=card)
    blocks = [f"""
option temp={temp}
op
let vref = v(vref)
let idd = -i(vsup)
echo "{temp} $&vref $&idd" >> {name}
""" for temp in temps]
    body = f"pre_osdi {osdi}\noption reltol=1e-7\nshell rm -f {name}\n" + "".join(blocks)
    title = f"gruref model bench: model over temperature, range {range_value}"
    return preamble(title, header, netlist) + netlist_part + control(body)


def model_instances(models, range_value, supply, pd=None):
    """Netlist lines of model instances, each with its own supply, harness and parameters, and PD
    tied low unless pd gives each its own driver."""
    lines = []
    for index, parameters in enumerate(models):
        lines.append(model_card(f"gm{index}", parameters))
        lines.append(f"Vsup{index} vsrc{index} 0 {supply(index)}")
        lines.append(f"Erange{index} rin{index} 0 vsrc{index} 0 {range_value}")
        lines.append(f"Xh{index} vsrc{index} rin{index} vdd{index} range{index} vref{index} "
                     f"hi{index} lo{index} harness")
        if pd is not None:
            lines.append(pd(index).rstrip("\n"))
        code = " ".join(f"{word}{index}" for word in MIDDLE_CODE.split())
        pin = f"pd{index}" if pd is not None else f"lo{index}"
        lines.append(f"N{index} vdd{index} 0 range{index} vref{index} {code} {pin} gm{index}")
    return lines


def model_ramp_deck(header, netlist, osdi, models, vdd, range_value, ramp, stop, name):
    """Model instances, each with its own harness and parameters, on one supply ramp."""
    lines = model_instances(models, range_value, lambda index: f"PWL(0 0 {ramp} {vdd})")
    vectors = " ".join(f"v(vref{index})" for index in range(len(models)))
    body = f"""pre_osdi {osdi}
tran {stop / 4000} {stop}
wrdata {name} {vectors}
"""
    title = f"gruref model bench: model on a {ramp * 1e6:g} us supply ramp"
    return (preamble(title, header, netlist) + "\n".join(lines) + "\n"
            + ".option method=gear reltol=1e-4\n" + control(body))


# power-down cycle: PD high from PD_DOWN to PD_UP, after a 1 us supply step
PD_DOWN = 60e-6
PD_UP = 80e-6
PD_STOP = 260e-6


def pd_source(name, pin, vdd, supply_node):
    """PD from a PWL through two kit inverters on VDD, as the harness drives RANGE."""
    return f"""V{name} {pin}in 0 PWL(0 0 {PD_DOWN} 0 {PD_DOWN + 10e-9} {vdd} {PD_UP} {vdd} {PD_UP + 10e-9} 0)
X{name}1 {pin}b {pin}in {supply_node} 0 sg13g2_inv_1
X{name}2 {pin} {pin}b {supply_node} 0 sg13g2_inv_1
"""


def pd_deck(header, netlist, range_value, vdd, name):
    """Whole circuit through a power-down cycle, with its own supply current apart from the harness."""
    netlist_part = f"""
Vsup vsrc 0 PWL(0 0 1u {vdd})
Erange rin 0 vsrc 0 {range_value}
Xh vsrc rin vdd range vref hi lo harness
{pd_source("pd", "pd", vdd, "vdd")}Vblock vdd vdd_block 0
Xdut vdd_block 0 range vref {MIDDLE_CODE} pd gruref
"""
    # With a 0.5 us step the wake after PD stalled at 86 us at fast_hot on the merged netlist (R11).
    body = f"""
save v(vref) i(vblock)
tran 0.1u {PD_STOP} 0 0.2u
let idd = i(vblock)
wrdata {name} v(vref) idd
"""
    title = f"gruref model fit: whole circuit through a power-down cycle, range {range_value}"
    return (preamble(title, header, netlist) + netlist_part
            + ".option method=gear reltol=1e-4\n" + control(body))


def model_pd_deck(header, netlist, osdi, models, vdd, range_value, name):
    """Model instances, each with its own harness and parameters, through the power-down cycle."""
    lines = model_instances(models, range_value, lambda index: f"PWL(0 0 1u {vdd})",
                            lambda index: pd_source(f"pd{index}_", f"pd{index}", vdd, f"vdd{index}"))
    vectors = " ".join(f"v(vref{index})" for index in range(len(models)))
    body = f"""pre_osdi {osdi}
tran 0.1u {PD_STOP}
wrdata {name} {vectors}
"""
    title = "gruref model bench: model through a power-down cycle"
    return (preamble(title, header, netlist) + "\n".join(lines) + "\n"
            + ".option method=gear reltol=1e-4\n" + control(body))
