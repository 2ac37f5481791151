# Refined index in Liberty

import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from snorc import kit, maptest
from snorc.char import liberty, library, refine

PREFIX = "sky130_fd_sc_hd__"
CELLS = [PREFIX + name for name in ("inv_1", "buf_1", "nand2_1")]
REFINED = PREFIX + "inv_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _unquote(value):
    return str(value).strip().strip('"')


def _refined_index(slews, loads):
    """The kit's index with the midpoint of its last slew interval and of its fifth and sixth load intervals."""
    slews = np.sort(np.concatenate([slews, refine.midpoints(slews)[-1:]]))
    loads = np.sort(np.concatenate([loads, refine.midpoints(loads)[4:6]]))
    return slews, loads


def _arc(pin, sense, slews, loads, offset):
    """Made-up tables that grow with slew and load, every table a little apart from the others."""
    arc = library.ArcTables(pin, sense)
    for number, name in enumerate(TABLES):
        grow = 0.3 if "cell" in name else 0.5
        setattr(arc, name, 0.02 + offset + 0.001 * number + grow * slews[:, None] + 5.0 * loads[None, :])
    return arc


def _model(plan, refined_arcs):
    """Synthetic model of one kit cell on its own pins, functions and grid; refined_arcs maps (pin, output) to an
    index of its own."""
    model = library.CellModel(plan.name, kit.kit_area(plan.name), plan.slews)
    for number, pin in enumerate(plan.inputs):
        power = (0.001 + 0.002 * plan.slews, 0.0005 + 0.002 * plan.slews)
        model.inputs.append(library.InputPin(pin, 0.0023 + 1e-5 * number, 0.0022, power=power))
    for name, text in plan.outputs:
        output = library.OutputPin(name, text, plan.loads[name])
        for number, pin in enumerate(plan.inputs):
            slews, loads = refined_arcs.get((pin, name), (plan.slews, output.loads))
            if (pin, name) in refined_arcs:
                output.index[pin] = (slews, loads)
            sense = plan.states[(pin, name)][0].sense
            output.arcs[pin] = [_arc(pin, sense, slews, loads, 0.01 * number)]
            base = 0.004 + 0.01 * slews[:, None] + 0.05 * loads[None, :]
            output.power[pin] = (base, 0.8 * base)
        model.outputs.append(output)
    model.leakage = {"!" + "&!".join(plan.inputs): 0.02, "&".join(plan.inputs): 0.03}
    return model


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    print("inv_1, buf_1 and nand2_1 on the kit's grids, inv_1 A to Y on a refined index")
    kit_library = kit.read_kit_liberty("tt", CELLS)
    plans = {cell: library.plan_cell(cell, kit_library) for cell in CELLS}
    plan = plans[REFINED]
    slews, loads = _refined_index(plan.slews, plan.loads["Y"])
    print(f"  refined index {len(slews)} x {len(loads)} from the kit's {len(plan.slews)} x {len(plan.loads['Y'])}")
    models = [_model(plans[cell], {("A", "Y"): (slews, loads)} if cell == REFINED else {}) for cell in CELLS]
    path = tmp_path_factory.mktemp("refined") / "refined.lib"
    liberty.write_library(path, kit_library, models, "snorc lib --cells test")
    return path, models, (slews, loads)


def test_refined_size_has_its_template(written):
    path, models, (slews, loads) = written
    parsed = parse_liberty(path.read_text())
    templates = {
        _unquote(group.args[0]): group
        for kind in ("lu_table_template", "power_lut_template")
        for group in parsed.get_groups(kind)
    }
    print(f"  templates: {', '.join(sorted(templates))}")
    for name in ("del_1_8_9", "power_outputs_8_9"):
        assert name in templates
        assert np.asarray(templates[name].get_array("index_1")).ravel() == pytest.approx(slews, rel=1e-9)
        assert np.asarray(templates[name].get_array("index_2")).ravel() == pytest.approx(loads, rel=1e-9)
    assert {"del_1_7_7", "power_outputs_7_7", "power_inputs_7"} <= set(templates)


def test_refined_tables_carry_their_own_index(written):
    path, models, (slews, loads) = written
    parsed = parse_liberty(path.read_text())
    for model in models:
        cell = parsed.get_group("cell", model.name)
        for output in model.outputs:
            pin = cell.get_group("pin", output.name)
            for timing in pin.get_groups("timing"):
                related = _unquote(timing["related_pin"])
                arc_slews, arc_loads = output.index.get(related, (model.slews, output.loads))
                expected = liberty.template_names(arc_slews, arc_loads)[0]
                for name in TABLES:
                    table = timing.get_group(name)
                    assert _unquote(table.args[0]) == expected
                    assert np.asarray(table.get_array("index_1")).ravel() == pytest.approx(arc_slews, rel=1e-9)
                    assert np.asarray(table.get_array("index_2")).ravel() == pytest.approx(arc_loads, rel=1e-9)
                    values = np.asarray(table.get_array("values"))
                    assert values == pytest.approx(getattr(output.arcs[related][0], name), rel=1e-6)
                print(f"  {model.name} {related} to {output.name}: {expected}, {values.shape[0]} x {values.shape[1]}")
            for power in pin.get_groups("internal_power"):
                related = _unquote(power["related_pin"])
                arc_slews, arc_loads = output.index.get(related, (model.slews, output.loads))
                for name, values in zip(("rise_power", "fall_power"), output.power[related]):
                    table = power.get_group(name)
                    assert _unquote(table.args[0]) == liberty.template_names(arc_slews, arc_loads)[1]
                    assert np.asarray(table.get_array("index_1")).ravel() == pytest.approx(arc_slews, rel=1e-9)
                    assert np.asarray(table.get_array("index_2")).ravel() == pytest.approx(arc_loads, rel=1e-9)
                    assert np.asarray(table.get_array("values")) == pytest.approx(values, rel=1e-6)
    refined = parsed.get_group("cell", REFINED).get_group("pin", "Y").get_groups("timing")[0].get_group("cell_rise")
    assert np.asarray(refined.get_array("values")).shape == (len(slews), len(loads)) == (8, 9)


def test_opensta_reads_and_yosys_maps_it(written):
    path, _, _ = written
    cells = maptest.sta_read(path)
    print(f"  OpenSTA read {cells} cells with no warning")
    assert cells == len(CELLS)
    types = maptest.map_library(path)
    print(f"  Yosys mapped map_top to {', '.join(sorted(types))}")
    assert set(types) <= set(CELLS)
    assert REFINED in types


def _template_group(text, name):
    """Span of one template group of the header."""
    match = re.search(rf'^\s*(lu_table_template|power_lut_template) \("{name}"\) \{{', text, re.M)
    assert match, name
    return match.start(), kit._group_end(text, match.start()) + 1


def test_table_off_its_template_size_fails_to_map(written, tmp_path):
    print("the refined tables named by the kit's 7 x 7 template, as a writer with a single template per pin would name them")
    path, _, _ = written
    text = path.read_text()

    # drop the refined templates and name the kit-size ones in the refined tables
    for name in ("del_1_8_9", "power_outputs_8_9"):
        start, end = _template_group(text, name)
        text = text[:start] + text[end:]
    assert text.count('("del_1_8_9")') == len(TABLES) and text.count('("power_outputs_8_9")') == 2
    text = text.replace('("del_1_8_9")', '("del_1_7_7")').replace('("power_outputs_8_9")', '("power_outputs_7_7")')
    mismatched = tmp_path / "mismatched.lib"
    mismatched.write_text(text)

    # OpenSTA takes each table's own index, so the mismatch shows only when yosys-abc reads the file
    cells = maptest.sta_read(mismatched)
    print(f"  OpenSTA read {cells} cells with no warning")
    assert cells == len(CELLS)
    with pytest.raises(maptest.MapError, match=r"Assertion .*vIndex1.* failed") as error:
        maptest.map_library(mismatched)
    print(f"  Yosys: {error.value}")
