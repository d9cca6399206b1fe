import pytest

from plait import fingers
from plait.fingers import MergeError

PAIR = [
    ".subckt cell D G S B",
    "X1 D G S B sky130_fd_pr__nfet_01v8 ad=0.975 pd=5.39 as=1.7 ps=10.68 w=5 l=0.15",
    "X2 S G D B sky130_fd_pr__nfet_01v8 ad=1.7 pd=10.68 as=0.975 ps=5.39 w=5 l=0.15",
    "X3 D B sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
    "Cw0 D S 1e-15",
    ".ends cell",
]


def device(text):
    return fingers.parse_device(text)


def test_fingers_in_either_order_merge_with_their_areas():
    merged = fingers.merge_transistors(PAIR)
    transistors = [line for line in merged if "nfet" in line]
    assert len(transistors) == 1
    name, nodes, model, values = device(transistors[0])
    assert nodes == ["D", "G", "S", "B"]
    assert values == {"ad": 1.95, "as": 3.4, "pd": 10.78, "ps": 21.36, "w": 10.0, "l": 0.15, "nf": 2.0}


def test_other_lines_stay_in_place():
    merged = fingers.merge_transistors(PAIR)
    assert merged[0] == PAIR[0]
    assert merged[-3:] == PAIR[-3:]


@pytest.mark.parametrize(
    "line",
    [
        "X4 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.2",
        "X4 D S S B sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.15",
        "X4 D G S VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.15",
    ],
)
def test_fingers_that_differ_stay_apart(line):
    merged = fingers.merge_transistors(PAIR[:3] + [line])
    assert sum(1 for text in merged if "nfet" in text) == 2


@pytest.mark.parametrize(
    "line, message",
    [
        ("X5 D G S B sky130_fd_pr__nfet_01v8 w=five l=0.15", "unreadable"),
        ("X5 D G S B other_nfet_01v8 w=5 l=0.15", "no model"),
        ("X5 D G S sky130_fd_pr__nfet_01v8 w=5 l=0.15", "4 nodes"),
        ("X5 D G S B sky130_fd_pr__nfet_01v8 l=0.15", "w and l"),
    ],
)
def test_garbled_transistor_fails(line, message):
    with pytest.raises(MergeError, match=message):
        fingers.merge_transistors([line])


def test_file_with_continuation_fails(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(".subckt cell D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8\n+ w=5 l=0.15\n.ends\n")
    with pytest.raises(MergeError, match="continuation"):
        fingers.merge_file(source, tmp_path / "merged.spice")


def test_missing_file_fails(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "merged.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err
