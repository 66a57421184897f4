import pytest

from pairloom.base.pcell import PCellError, PCellRequest, PCellRunner
from pairloom.base.tech import KitError, klayout_path


def nmos(width="2.8u", fingers="2"):
    return PCellRequest.make("nmos", w=width, l="0.13u", ng=fingers)


def test_draws_and_caches(tmp_path):
    runner = PCellRunner(tmp_path)
    files = runner.run([nmos()])
    assert files[nmos()].stat().st_size > 0
    # a second run needs no klayout at all
    again = PCellRunner(tmp_path, klayout="no-such-klayout-binary")
    with pytest.raises(PCellError, match="not on PATH"):
        again.run([nmos()])
    assert PCellRunner(tmp_path).run([nmos()]) == files


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not found under PDK_ROOT"):
        PCellRunner(tmp_path / "cache").run([nmos()])


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        klayout_path()


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        klayout_path("nokit")


def test_unknown_pcell_fails(tmp_path):
    with pytest.raises(PCellError, match="no such PCell"):
        PCellRunner(tmp_path).run([PCellRequest.make("nosuchdevice", w="1u")])
    assert not list(tmp_path.glob("*.gds"))


def test_failing_klayout_fails(tmp_path):
    with pytest.raises(PCellError, match="exit 1"):
        PCellRunner(tmp_path, klayout="false").run([nmos()])
    assert not list(tmp_path.glob("*.gds"))


def test_one_bad_request_fails_the_batch(tmp_path):
    with pytest.raises(PCellError):
        PCellRunner(tmp_path).run([nmos(), PCellRequest.make("nosuchdevice")])
    assert not list(tmp_path.glob("*.gds"))


def test_parameters_must_be_strings():
    with pytest.raises(PCellError, match="string"):
        PCellRequest.make("nmos", w=1.4e-6)
