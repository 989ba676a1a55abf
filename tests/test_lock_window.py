import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import lock_window  # noqa: E402

OUT = """corner = tt
lock_p100_phase00_ui = 1200.0
lock_fails_p100 = 0
lock_ui_p100 = 1871.8
lock_fails_m100 = 2
lock_ui_m100 = 20000.0
"""


def raises(fn, *args):
    try:
        fn(*args)
    except (ValueError, SystemExit):
        return True
    return False


def test_parse():
    f = lock_window.parse(OUT)
    assert f["lock_ui_p100"] == 1871.8 and f["lock_fails_m100"] == 2
    assert not lock_window.locks(f)
    f["lock_fails_m100"] = 0
    f["lock_ui_m100"] = 2999.0
    assert lock_window.locks(f)
    f["lock_ui_p100"] = 3001.0
    assert not lock_window.locks(f)
    # a figure missing, or a garbled value
    assert raises(lock_window.parse, OUT.replace("lock_ui_m100 = 20000.0\n", ""))
    assert raises(lock_window.parse, OUT.replace("= 1871.8", "= fast"))


def test_edges():
    pts = [(-2.0, False), (-1.5, True), (-1.0, True), (-0.5, True), (0.0, True), (0.5, True), (1.0, False),
           (1.5, True)]
    assert lock_window.edges(pts) == (-1.5, 0.5)
    # a hole on either side ends the window there, in both orders
    assert lock_window.edges([(-1.0, True), (-0.5, False), (0.0, True), (0.5, True)]) == (0.0, 0.5)
    assert lock_window.edges([(-0.5, True), (0.0, True), (0.5, False), (1.0, True)]) == (-0.5, 0.0)
    assert lock_window.edges([(-0.5, True), (0.0, False), (0.5, True)]) is None
    assert raises(lock_window.edges, [(-0.5, True), (0.5, True)])


def test_grid():
    g = lock_window.grid(-4.0, 4.0, 0.5)
    assert len(g) == 17 and g[0] == -4.0 and g[8] == 0.0 and g[-1] == 4.0
    assert raises(lock_window.grid, -4.0, 4.0, 0.3)


if __name__ == "__main__":
    for name, fn in sorted(globals().items()):
        if name.startswith("test_"):
            fn()
    print("test_lock_window: all passed")
