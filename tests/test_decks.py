from crlpf_measure import decks


def test_include_of_a_cell_in_the_netlist_is_dropped(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("title\n.include $ROOT/cells/crlpf_history.spice\n.include $ROOT/benches/adc_load.spice\nr1 a 0 1k\n")
    lines = decks.inline(deck, {"crlpf_history"})
    assert not any("crlpf_history vdd" in line for line in lines)
    assert any(line.startswith(".subckt crlpf_adc_load") for line in lines)
    kept = decks.inline(deck)
    assert any(line.startswith(".subckt crlpf_history") for line in kept)


def test_netlist_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt crlpf_rotor vdd vss g\n.ends\n.SUBCKT crlpf_gm a b\n.ends\n")
    assert decks.netlist_blocks(netlist) == {"crlpf_rotor", "crlpf_gm"}


def test_block_deck_needs_no_sequencer(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt crlpf_history vdd vss h1 h2 h3 h4 vcm hold hold_b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(decks, "DESIGN", tmp_path / "missing.vvp")
    deck = tmp_path / "block.sp"
    deck.write_text("block\n.include $ROOT/cells/crlpf_history.spice\n.control\nrun\n.endc\n.end\n")
    path = decks.write(deck, tmp_path / "run")
    text = path.read_text()
    assert "set num_threads=1" in text
    assert f".include {netlist}" in text
    assert not (tmp_path / "run" / "logic.vvp").exists()


def test_cosim_deck_without_the_sequencer_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    missing = tmp_path / "missing.vvp"
    monkeypatch.setattr(decks, "DESIGN", missing)
    deck = tmp_path / "filter.sp"
    deck.write_text(f'filter\n.model core d_cosim simulation="ivlng" sim_args=["{missing}"]\n.control\nrun\n.endc\n.end\n')
    try:
        decks.write(deck, tmp_path / "run")
    except SystemExit as error:
        assert "missing" in str(error)
    else:
        raise AssertionError("a deck of the sequencer was written without its design")
