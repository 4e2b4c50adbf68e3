# ngspice continue inside nested loops

In an ngspice control block, `continue` inside a `foreach` that sits in another `foreach` leaves the inner loop and skips the rest of the outer pass as well. The rail cases of the well testbench skipped the pin-selected case whenever the pin-idle case regulated, so at tt two of the six cases printed nothing. The control blocks now use `if` and `else` inside nested loops and keep `continue` for single loops.
