"""ngspice benches of the array cells."""
