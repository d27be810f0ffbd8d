# Code step when a forced code is released

In the register case the forced code was set to 20, the code walked there, and the force was cleared. The status read after the release showed code 19 in the acquire state, with no data on the lane to vote.

While the force was on, the CDR phase still held the value from before the force. In the word in which the force was cleared the sequencer was still in StForce, so the walker took phase plus offset as its target and moved one step towards it. StIdle then loaded the phase from the code, which kept the stray step.

The sequencer now loads the phase in StForce and StFail as well as in StIdle, and it loads it from the next code rather than the current one. The target then equals the code in every state that holds the loop, and the release leaves code 20 in place (register_access, `python3 verif/run.py cases`).
