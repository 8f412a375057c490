# =============================================================================
# test_makefile.py  every target listed, missing inputs named
# =============================================================================
import re
import subprocess

from coomag import chain

MAKEFILE = chain.ROOT / "Makefile"


def make(*arguments, cwd=chain.ROOT):
    return subprocess.run(["make", "--no-print-directory", "-f", str(MAKEFILE), *arguments], cwd=cwd, capture_output=True,
                          text=True, timeout=60)


def test_help_lists_every_phony_target():
    text = MAKEFILE.read_text().replace("\\\n", " ")
    phony = {name for line in re.findall(r"^\.PHONY:(.*)$", text, re.M) for name in line.split()}
    done = make("help")
    assert done.returncode == 0
    listed = set(re.findall(r"^  make (\S+)", done.stdout, re.M))
    assert phony - listed == set()
    assert len(done.stdout.strip().split("\n")) == len(listed)


def test_tables_without_a_sign_off_run_says_what_to_run(tmp_path):
    done = make("tables", "RUN=x", cwd=tmp_path)
    assert done.returncode != 0
    assert "run make signoff first" in done.stderr
    assert "Traceback" not in done.stderr


def test_a_sweep_without_a_run_name_asks_for_one(tmp_path):
    done = make("crossings", cwd=tmp_path)
    assert done.returncode != 0
    assert "give the run a name" in done.stderr


def test_plots_of_the_trim_sweep_need_that_sweep(tmp_path):
    done = make("plots-trim", "RUN=x", "PYTHON=true", cwd=tmp_path)
    assert done.returncode != 0
    assert "run that first" in done.stderr
