import os

from kiestep import corners, model_params


def cells_text():
    return "".join(open(os.path.join(model_params.ROOT, "spice", f"{c}.spice")).read() + "\n"
                   for c in corners.CELLS)


def write(path, text):
    with open(path, "w") as f:
        f.write(text)
    return str(path)


def test_key_follows_content_not_path(tmp_path):
    header = ".lib models mos_tt\n"
    a = write(tmp_path / "a.spice", cells_text())
    os.mkdir(tmp_path / "other")
    b = write(tmp_path / "other" / "cells.spice", cells_text())
    key = model_params.run_key(header, a, 1.2, 27, "/opt/pdk")
    assert key == model_params.run_key(header, b, 1.2, 27, "/opt/pdk")
    changed = write(tmp_path / "c.spice", cells_text().replace("l=", "l= ", 1))
    assert key != model_params.run_key(header, changed, 1.2, 27, "/opt/pdk")
    assert key != model_params.run_key(header, a, 1.08, 27, "/opt/pdk")
    assert key != model_params.run_key(".lib models mos_ss\n", a, 1.2, 27, "/opt/pdk")


def test_key_ignores_the_bench_comment(tmp_path):
    """signoff heads each bench's cells.spice with '* The cells of bench NAME'; the adc and model
    benches must share one key, while a changed device line still changes it."""
    header = ".lib models mos_tt\n"
    adc = write(tmp_path / "adc.spice", "* The cells of bench adc\n" + cells_text())
    model = write(tmp_path / "model.spice", "* The cells of bench model\n" + cells_text())
    key = model_params.run_key(header, adc, 1.2, 27, "/opt/pdk")
    assert key == model_params.run_key(header, model, 1.2, 27, "/opt/pdk")
    changed = write(tmp_path / "changed.spice",
                    "* The cells of bench model\n" + cells_text().replace("w=", "w= 1.01*", 1))
    assert key != model_params.run_key(header, changed, 1.2, 27, "/opt/pdk")
