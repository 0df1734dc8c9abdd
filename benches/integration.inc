* integration of the co-simulated whole-circuit decks: the sequencer would cut trtol to 1 and triple
* the time points (xtrtol). Trapezoidal steps ring on the switch gates, and a store that opens during
* the ringing froze up to 1.3 mV of it on a hold bank under steady light, a different amount each
* frame, so the decks integrate with gear. Each deck's tran line holds the longest step to 5 ns, which
* keeps Newton iterates near the slewing nodes, where a longer step stops the run (design notes); KLU
* keeps the supply node behind a source resistance from filling the matrix
.option method=gear reltol=1e-3 xtrtol=7 gmin=1e-15 klu
