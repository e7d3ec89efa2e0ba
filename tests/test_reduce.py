# askew reduce

from askew.cli import main


def test_reduce_prints_the_model(capsys):
    assert main(["reduce", "tree_balanced_2", "--exact"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "ld1:A: exact at order 2, breakdown at step 3" in out
    assert "moments: 1.000000e+00 -7.000000e-13 4.700000e-25 -3.150000e-37" in out
    assert out.count("pole") == 2 and "flag" not in out


def test_reduce_flags_an_unstable_model(capsys):
    assert main(["reduce", "ref_rlc_line", "--order", "10"]) == 0
    out = capsys.readouterr().out
    assert "order 10 reached" in out and "flag: right-half-plane pole at" in out


def test_reduce_of_a_missing_case_fails(capsys):
    assert main(["reduce", "nosuch"]) == 1
    assert "not found" in capsys.readouterr().err
