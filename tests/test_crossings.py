from benches import crossings


def test_the_record_names_the_cells_with_a_layout(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('[[cell]]\nname = "kr_ramp"\nlayout = "build/gds/kr_ramp.gds"\n\n'
                      '[[cell]]\nname = "kr_bias"\nlayout = "build/gds/kr_bias.gds"\n')
    assert crossings.netlists(config) == ("with kr_bias, kr_ramp simulated from their extraction and every "
                                          "other cell from its schematic")


def test_a_config_without_layouts_runs_on_the_schematic(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('kind = "models"\n')
    assert crossings.netlists(config) == "on the schematic"


def test_the_committed_record_config_lists_every_leaf():
    assert crossings.netlists().startswith("with kr_bias, kr_comp, kr_core, kr_gainnet, kr_ramp, kr_trimdac ")
