# These modules run inside Icarus under cocotb (benches/logic.py), not under pytest.
collect_ignore = ["test_ctrl.py", "test_reset.py", "test_bringup.py", "harness.py"]
