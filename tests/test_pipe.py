import os

import pytest

from detrak import spice

DIVIDER = "* divider\nv1 a 0 0.6\nr1 a b 1k\nr2 b 0 2k\n.end\n"


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    return tmp_path


def test_batches_return_their_own_output(folder):
    with spice.Pipe(folder, "session") as ngspice:
        ngspice.send(["source divider.sp"])
        first = ngspice.send(["op", "let middle = v(b)", "print middle"])
        second = ngspice.send(["let double = 2*v(b)", "print double"])
    assert spice.values(first)["middle"] == pytest.approx(0.4)
    assert "middle" not in spice.values(second)
    assert spice.values(second)["double"] == pytest.approx(0.8)
    assert "detrak_batch_2_done" in (folder / "session.log").read_text()


def test_error_in_a_batch_fails_and_the_log_is_kept(folder):
    with pytest.raises(spice.SpiceError, match="batch 2"):
        with spice.Pipe(folder, "session") as ngspice:
            ngspice.send(["source divider.sp", "op"])
            ngspice.send(["wrdata lost.txt v(nowhere)"])
    assert "nowhere" in (folder / "session.log").read_text()


def test_process_that_ends_inside_a_batch_fails(folder):
    with pytest.raises(spice.SpiceError, match="stopped in batch 1"):
        with spice.Pipe(folder, "session") as ngspice:
            ngspice.send(["source divider.sp", "quit"])


def test_batch_after_the_process_ended_fails(folder):
    with pytest.raises(spice.SpiceError, match="stopped"):
        with spice.Pipe(folder, "session") as ngspice:
            ngspice.process.stdin.write("quit\n")
            ngspice.process.stdin.flush()
            ngspice.process.wait()
            ngspice.send(["op"])


# ngspice 45 prints this for a source of a missing file, and from then on its prompt
# stays on the line of the next output, so the batch marker follows a prompt. The real
# ngspice then waits for more commands, where this stand-in ends so that the test ends.
FAILED_SOURCE = """#!/bin/sh
read command
read marker
echo "ngspice 10002 -> $command"
echo "Command 'source' failed:"
echo "nothere.sp: No such file or directory"
echo "    Simulation interrupted due to error!"
echo
echo "ngspice 1 -> ${marker#echo }"
"""


def test_failed_source_fails_on_its_own_message(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAILED_SOURCE)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    ngspice = spice.Pipe(tmp_path / "session", "session")
    try:
        with pytest.raises(spice.SpiceError, match="nothere.sp"):
            ngspice.send(["source nothere.sp"])
    finally:
        ngspice.process.kill()
        ngspice.process.wait()


def test_failed_source_in_a_real_session_fails_and_later_batches_end(folder):
    with spice.Pipe(folder, "session") as ngspice:
        with pytest.raises(spice.SpiceError, match="nothere.sp"):
            ngspice.send(["source nothere.sp"])
        ngspice.send(["source divider.sp"])
        assert "middle = 4" in ngspice.send(["op", "let middle = v(b)", "print middle"])
