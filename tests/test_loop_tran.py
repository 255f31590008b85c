from benches import loop_tran

PAUSED = """Note: Dynamic gmin stepping completed
1 : condition met: stop  when time = 3e-08
doAnalyses: Too many iterations without convergence

tran simulation interrupted
Snapshot saved to preroll.snap.
done = 1
"""


def test_pause_echoes_pass():
    assert loop_tran.unexpected_errors(PAUSED) == []


def test_interruption_without_breakpoint_fails():
    log = PAUSED.replace("1 : condition met: stop  when time = 3e-08\n", "")
    assert loop_tran.unexpected_errors(log) == [
        "doAnalyses: Too many iterations without convergence", "tran simulation interrupted"]


def test_real_error_after_pause_fails():
    log = PAUSED + "doAnalyses: TRAN:  Timestep too small; time = 4.1e-08\nError: no such vector v(fdiv)\n"
    assert loop_tran.unexpected_errors(log) == [
        "doAnalyses: TRAN:  Timestep too small; time = 4.1e-08", "Error: no such vector v(fdiv)"]


def test_other_message_between_pause_and_interruption_fails():
    log = PAUSED.replace("doAnalyses: Too many iterations without convergence",
                         "doAnalyses: TRAN:  Timestep too small")
    assert "tran simulation interrupted" in loop_tran.unexpected_errors(log)
