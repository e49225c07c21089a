# A tap that the core bench cannot read

benches/core_taps.sp was first tried on a stand-in core without a net tap8 (tests/cases/core_taps/no_tap8.sp). ngspice reported that it could not find the vector and still printed an error for tap 8 and a tap_error_lsb near zero, so the row would have passed with a tap missing.

Cause: a let whose expression fails keeps the variable's old value, so tap 8 was printed with tap 7's error.

Fix: the bench sets the error to 1000 LSB before each tap is read, so that a tap that cannot be read fails the row. tests/test_core_taps.py checks it.
