"""lclayout technology module"""

from pathlib import Path

DBU = 1e-9

# lclayout layer and the kit layer it becomes; None is dropped
KIT_LAYERS = {
    "ndiffusion": "diff",
    "pdiffusion": "diff",
    "poly": "poly",
    "ndiff_contact": "licon1",
    "pdiff_contact": "licon1",
    "poly_contact": "licon1",
    "metal1": "li1",
    "via1": "mcon",
    "metal2": "met1",
    "nwell": None,
    "pwell": None,
    "nplus": None,
    "pplus": None,
    "poly_label": None,
    "metal1_label": None,
    "metal1_pin": None,
    "metal2_label": None,
    "metal2_pin": None,
    "abutment_box": None,
    "neighbour_cells_horizontal": None,
    "neighbour_cells_vertical": None,
}


class TechError(ValueError):
    pass


def nm(value):
    return int(round(value * 1000))


def kit_map(rules):
    from lclayout.layout.layers import layermap

    mapping = {}
    for name, kit in KIT_LAYERS.items():
        if kit is not None:
            mapping[layermap[name]] = rules.layer(kit)
    return mapping


def settings(rules):
    template = rules.template
    rows = template["rows"]
    track = template["track"]["li1"]
    height = nm(template["row_height"])
    site = nm(template["site_width"])

    # Check the template against lclayout's fixed geometry
    offset = nm(rows["n_diff_floor"])
    if height - nm(rows["p_diff_ceiling"]) != offset:
        raise TechError(f"{rules.path}: lclayout needs n_diff_floor and p_diff_ceiling at the same distance "
                        "from their edges")
    if nm(track["x_offset"]) != site // 2 or nm(track["x_pitch"]) != site:
        raise TechError(f"{rules.path}: lclayout needs li1 tracks halfway between gates, one per site")
    pitch_y = nm(track["y_pitch"])
    ys = list(range(nm(track["y_offset"]), height, pitch_y))
    if len(ys) != template["tracks"]:
        raise TechError(f"{rules.path}: {len(ys)} li1 tracks fit in the row, not {template['tracks']}")

    # Route on the rails instead of the tracks beside them. A li1 wire there touches the rail
    # anyway, and lclayout leaves poly islands on them that it then finds unconnected.

    def kit(name):
        return nm(rules.kit(name))

    # lclayout adds the diffusion's licon enclosure to this spacing and then sees every
    # contact beside a gate end as a clash it cannot negotiate away. Keep it under the gate
    # extension less half a poly wire; the grid keeps poly wires poly.4 clear of diffusion.
    poly_route_diff = min(kit("poly.4"), kit("poly.8") - kit("poly.1a") // 2 - 5)

    return {
        "unit_cell_width": site,
        "unit_cell_height": height,
        "gate_length": nm(template["devices"]["length"]),
        "gate_extension": kit("poly.8"),
        "transistor_offset_y": offset,
        "routing_grid_pitch_x": site // 2,
        "routing_grid_pitch_y": pitch_y,
        "grid_offset_x": nm(track["x_offset"]),
        "grid_offset_y": nm(track["y_offset"]),
        "grid_ys": [0] + ys[1:-1] + [height],
        "power_rail_width": nm(template["rails"]["li1_width"]),
        "minimum_gate_width_nfet": kit("difftap.2"),
        "minimum_gate_width_pfet": kit("difftap.2"),
        "minimum_pin_width": kit("li.1"),
        "poly_wire": kit("poly.1a"),
        "li1_wire": kit("li.1"),
        "met1_wire": kit("m1.1"),
        "licon": kit("licon.1"),
        "mcon": kit("ct.1"),
        "diff_licon": kit("licon.5c"),
        "tap_licon": kit("licon.7"),
        "poly_licon": kit("licon.8"),
        "li1_mcon": kit("ct.4"),
        "met1_mcon": kit("m1.4"),
        "nwell_pdiff": kit("difftap.8"),
        "diff_space": kit("difftap.3"),
        "poly_space": kit("poly.2"),
        "poly_route_diff": poly_route_diff,
        "gate_licon": kit("licon.11"),
        "ndiff_poly_licon": kit("licon.14"),
        "pdiff_poly_licon": kit("licon.9"),
        "licon_space": kit("licon.2"),
        "mcon_space": kit("ct.2"),
        "li1_space": kit("li.3"),
        "met1_space": kit("m1.2"),
        "nwell_space": kit("nwell.2a"),
        "li1_area": int(round(rules.kit("li.6") * 1e6)),
        "met1_area": int(round(rules.kit("m1.6") * 1e6)),
    }


TEMPLATE = '''\
# lclayout technology module for the {site} template, written by ovrail.lctech from {rules}
from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

db_unit = {dbu!r}
transistor_channel_width_sizing = 1

# Write lclayout's own layer numbers; ovrail.layout maps them onto the kit's
output_map = {{name: number for name, number in layermap.items()}}
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# Row and grid
unit_cell_width = {unit_cell_width}
unit_cell_height = {unit_cell_height}
gate_length = {gate_length}
gate_extension = {gate_extension}
transistor_offset_y = {transistor_offset_y}
routing_grid_pitch_x = {routing_grid_pitch_x}
routing_grid_pitch_y = {routing_grid_pitch_y}
grid_offset_x = {grid_offset_x}
grid_offset_y = {grid_offset_y}
grid_ys = {grid_ys!r}

# Rails and pins on li1 (metal1); met1 (metal2) costs ten times as much, for crossings only
pin_layer = l_metal1
power_layer = [l_metal1]
power_rail_width = {power_rail_width}
minimum_gate_width_nfet = {minimum_gate_width_nfet}
minimum_gate_width_pfet = {minimum_gate_width_pfet}
minimum_pin_width = {minimum_pin_width}
connectable_layers = {{l_nwell}}

routing_layers = {{
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'hv',
}}

wire_width = {{
    l_poly: {poly_wire},
    l_metal1: {li1_wire},
    l_metal2: {met1_wire},
}}
wire_width_horizontal = dict(wire_width)

via_size = {{
    l_poly_contact: {licon},
    l_ndiff_contact: {licon},
    l_pdiff_contact: {licon},
    l_via1: {mcon},
}}

minimum_width = {{
    l_poly: {poly_wire},
    l_metal1: {li1_wire},
    l_metal2: {met1_wire},
}}

# Enclosures
# Well enclosure of the tap implants is the row height, so lclayout finds no room for a
# well tap: only tap_1 ties the wells.
minimum_enclosure = {{
    (l_ndiffusion, l_ndiff_contact): {diff_licon},
    (l_pdiffusion, l_pdiff_contact): {diff_licon},
    (l_nplus, l_ndiff_contact): {tap_licon},
    (l_pplus, l_pdiff_contact): {tap_licon},
    (l_nwell, l_nplus): {unit_cell_height},
    (l_pwell, l_pplus): {unit_cell_height},
    (l_poly, l_poly_contact): {poly_licon},
    (l_metal1, l_ndiff_contact): 0,
    (l_metal1, l_pdiff_contact): 0,
    (l_metal1, l_poly_contact): 0,
    (l_metal1, l_via1): {li1_mcon},
    (l_metal2, l_via1): {met1_mcon},
    (l_nwell, l_pdiffusion): {nwell_pdiff},
}}

# Spacings
# Poly to diffusion is lowered for routing only, see ovrail.lctech.
min_spacing = {{
    (l_ndiffusion, l_ndiffusion): {diff_space},
    (l_pdiffusion, l_pdiffusion): {diff_space},
    (l_ndiffusion, l_pdiffusion): {diff_space},
    (l_poly, l_poly): {poly_space},
    (l_poly, l_ndiffusion): {poly_route_diff},
    (l_poly, l_pdiffusion): {poly_route_diff},
    (l_poly, l_ndiff_contact): {gate_licon},
    (l_poly, l_pdiff_contact): {gate_licon},
    (l_ndiffusion, l_poly_contact): {ndiff_poly_licon},
    (l_pdiffusion, l_poly_contact): {pdiff_poly_licon},
    (l_poly_contact, l_poly_contact): {licon_space},
    (l_ndiff_contact, l_ndiff_contact): {licon_space},
    (l_pdiff_contact, l_pdiff_contact): {licon_space},
    (l_poly_contact, l_ndiff_contact): {licon_space},
    (l_poly_contact, l_pdiff_contact): {licon_space},
    (l_via1, l_via1): {mcon_space},
    (l_metal1, l_metal1): {li1_space},
    (l_metal2, l_metal2): {met1_space},
    (l_nwell, l_nwell): {nwell_space},
    (l_nwell, l_pwell): 0,
}}

# lclayout 0.0.18 fills notches shape by shape through a call that klayout 0.30 refuses, so
# only the merged nwell, which is not written, is given a notch rule.
minimum_notch = {{
    l_nwell: {nwell_space},
}}

min_area = {{
    l_metal1: {li1_area},
    l_metal2: {met1_area},
}}

# Routing costs
orientation_change_penalty = 100
weights_horizontal = {{
    l_poly: 4,
    l_metal1: 1,
    l_metal2: 10,
}}
weights_vertical = {{
    l_poly: 4,
    l_metal1: 1,
    l_metal2: 10,
}}
via_weights = {{
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_nplus): 1,
    (l_metal1, l_pplus): 1,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 4000,
}}
multi_via = {{
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}}
'''


def render(rules):
    try:
        values = settings(rules)
    except KeyError as error:
        raise TechError(f"{rules.path}: lclayout needs {error.args[0]}, which the table lacks") from None
    return TEMPLATE.format(site=rules.template["site"], rules=rules.path.name, dbu=DBU, **values)


def write(rules, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(rules))
    return path
