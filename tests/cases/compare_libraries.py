"""Liberty and extracted netlists for the kit comparison's tests, written by char/'s own Liberty writer."""

from unittest import mock

from char import liberty, setup

CORNER = setup.Corner("tt", "tt", 1.2, 25.0, "typ", "typ")
INVERTER = {"inputs": ["A"], "outputs": {"Y": "!A"}, "arcs": [{"from": "A", "to": "Y", "sense": "negative_unate"}]}
# eph_tie as the comparison takes it: outputs of constant function, no input
TIE = {"outputs": {"HI": "1", "LO": "0"}}
FILLER = {"physical": True}


def grid(value):
    """A table that changes with slew and load, so that a figure read at the wrong point shows."""
    return [[value * (1 + i) * (1 + 0.5 * j) for j in range(len(setup.LOADS_PF))] for i in range(len(setup.SLEWS_NS))]


def inverter(rise, fall, capacitance, leakage, rise_energy, fall_energy):
    """Figures of an inverter: delays in ns, capacitance in pF, leakage in W and internal energies in pJ, each as
    the value that grid() grows from."""
    def edge(delay, energy):
        return {"delay": grid(delay), "transition": grid(0.01), "energy": grid(energy), "capacitance": capacitance}
    return {"leakage": {(0,): leakage, (1,): leakage},
            "arcs": {("A", "Y", 1): edge(rise, rise_energy), ("A", "Y", 0): edge(fall, fall_energy)}}


def static(leakage):
    return {"leakage": {(): leakage}}


def text(cells, areas):
    """Liberty of {cell: (description, figures)}, with the areas given in um2."""
    with mock.patch.object(setup, "area_um2", lambda cell: areas[cell]):
        return liberty.library_text(CORNER, {cell: entry[0] for cell, entry in cells.items()},
                                    {cell: entry[1] for cell, entry in cells.items()})


INVERTER_NETLIST = """* {cell}, extracted by Magic
.subckt {cell} A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD {to_vdd}
Cw1 A VSS {to_vss}
Cw2 A Y {across}
Cw3 VDD Y 2e-16
.ends {cell}
"""
