from ngsession import ngspice_error


def test_error_lines_are_found():
    text = "Doing analysis\ndoAnalyses: TRAN:  Timestep too small; time = 3.3e-07\nc2v = 1.2\n"
    assert ngspice_error(text).startswith("doAnalyses: TRAN:  Timestep too small")
    assert ngspice_error("Error: incomplete or empty netlist\n") == "Error: incomplete or empty netlist"
    assert ngspice_error("tran simulation(s) aborted\n") == "tran simulation(s) aborted"


def test_clean_run_and_failed_measure_pass_through():
    assert ngspice_error("c0v = 1.19\nc2v = 0.002\n") is None
    assert ngspice_error("Error: measure  qv  :  out of interval\nqv = 1.2\n") is None


def test_error_after_a_failed_measure_is_still_found():
    text = "Error: measure qv failed\nError: no such vector v(q)\n"
    assert ngspice_error(text) == "Error: no such vector v(q)"
