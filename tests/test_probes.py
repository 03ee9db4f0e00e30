import shutil
from pathlib import Path

import scripts

PROBES = Path(__file__).resolve().parent.parent / "review" / "probes"

write_decks = scripts.load(PROBES / "write_decks.py")


def copy_templates(folder):
    for template in PROBES.glob("*.tmpl"):
        shutil.copy(template, folder)


def test_decks_match_the_committed_ones(tmp_path):
    copy_templates(tmp_path)
    assert write_decks.main(["--folder", str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.glob("*.sp"))
    assert len(written) == 34
    for name in written:
        assert (tmp_path / name).read_bytes() == (PROBES / name).read_bytes(), name


def test_missing_template_writes_nothing(tmp_path, capsys):
    copy_templates(tmp_path)
    (tmp_path / "qg.tmpl").unlink()
    assert write_decks.main(["--folder", str(tmp_path)]) == 1
    assert "qg.tmpl: template is missing" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))


def test_garbled_template_is_named(tmp_path, capsys):
    copy_templates(tmp_path)
    rd = tmp_path / "rd.tmpl"
    rd.write_text(rd.read_text().replace("VDD", "1.8"))
    assert write_decks.main(["--folder", str(tmp_path)]) == 1
    assert "rd.tmpl: no VDD placeholder" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))
