* integration of the co-simulated whole-circuit decks: the sequencer would cut trtol to 1 and triple
* the time points (xtrtol); plain trapezoidal steps ring on the switch gates, so they are damped a
* little (xmu); each deck's tran line holds the longest step to 5 ns, which keeps Newton iterates near
* the slewing nodes, where a longer step stops the run (design notes); KLU keeps the supply node behind
* a source resistance from filling the matrix
.option method=trap xmu=0.45 reltol=1e-3 xtrtol=7 gmin=1e-15 klu
