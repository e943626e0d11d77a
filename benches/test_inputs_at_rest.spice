* Test inputs at rest: INJ at 1.0 V, RAMP at VSS, TEST_RAMP low; standard shaping
VINJ INJ_SRC 0 1.0
VRAMP RAMP_SRC 0 0
VTEST TEST_SRC 0 0
VSHORT SHORT_SRC 0 0
