import pytest

from bench import shutdown


def fixture_text(tmp_path, monkeypatch, code, falling, event=160e-9):
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    return open(shutdown.fixture(str(tmp_path), "trial", code, falling, event)).read()


def test_reset_drops_the_set_bits_and_every_enable(tmp_path, monkeypatch):
    text = fixture_text(tmp_path, monkeypatch, 0b100101, shutdown.CASES["reset"])
    for pin in ("b5", "b2", "b0", "osc_en", "inj_en", "pa_en"):
        assert f"vpin_{pin} s{pin} 0 pwl(0 {{vdd}} 1.6e-07 {{vdd}} 1.601e-07 0)" in text
    for pin in ("b4", "b3", "b1", "ps_en"):
        assert f"vpin_{pin} s{pin} 0 0" in text


def test_osc_falls_leaves_the_other_pins_high(tmp_path, monkeypatch):
    text = fixture_text(tmp_path, monkeypatch, 0b000010, shutdown.CASES["osc_falls"])
    assert "vpin_osc_en sosc_en 0 pwl(" in text
    assert "vpin_pa_en spa_en 0 {vdd}" in text
    assert "vpin_inj_en sinj_en 0 {vdd}" in text
    assert "vpin_b1 sb1 0 {vdd}" in text
    assert "vpin_b0 sb0 0 0" in text


def test_every_pin_comes_through_a_kit_buffer(tmp_path, monkeypatch):
    text = fixture_text(tmp_path, monkeypatch, 63, ())
    for pin in shutdown.BITS + shutdown.ENABLES + ("ps_en",):
        assert f"xbuf_{pin} {pin} s{pin} dvdd 0 sg13g2_buf_2" in text
    assert "pwl" not in text
