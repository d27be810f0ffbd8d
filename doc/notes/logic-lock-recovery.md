# Lock, loss of lock and recovery

## Failure

The design review (Review of the built receiver, findings 14 to 18 and 36) showed the sequencer failing in five ways. The training watchdog was never cleared after lock, so the 33rd loss and regain of lock ended in StFail on a good channel. Edges stuck at 0, a 16-bit square wave or random edges all reached lock at 0 ppm, because their votes cancelled and the loop simply froze. Bit errors at 3 % left lock high, since lock dropped only after 64 bad words in a row. A dead channel after lock ended in StFail and stayed there after the channel returned. And StFail kept the scan offset, so after a walk time-out at offset 32 the code moved 255 times in 256 words.

## Cause

- train_q was cleared only in StIdle, and StLocked fell back to StTrack, which counted on.
- The lock rule asked only for good words, which a dead edge sampler does not spoil.
- A run of 64 bad words never forms at a bad-word rate of 15 to 40 %.
- StFail had no exit but a restart.
- The code walks to phase plus offset in every state, and StFail loaded the phase but left the offset.

## Fix

- rx_cdr registers three checks of the phase detector with every word (no edge sample that differs from two equal data bits around it, the raw vote sign, at least two transitions). Acquisition needs good and clean words, and lock needs 256 ok and clean words with both vote signs among them.
- StLocked drops lock through a leaky bucket (+16 a bad word, -1 otherwise, limit 512) into the new StRelock, which tracks for 1024 words and otherwise retrains from StIdle.
- The watchdog counts only from StAcquire to StTrack, restarts at StIdle and is cleared at lock.
- fail_o is a flag, set on entering StFail and cleared at lock. StFail holds the code for 2048 words and then retrains.
- Entering StIdle, StFail or StForce clears the offset and loads the phase from the next code, so the code stands still from the first word of a waiting state.
- CONTROL bit 6 selects user data, where lock is held and dropped on the phase detector and the transition count alone.

The logic bench's cases for each finding are listed in doc/logic.md under Results.
