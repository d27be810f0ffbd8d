# Datasheet row with a verdict and no figure

## Failure

The first results table of doc/datasheet.py printed a row as met with blank corner cells when the build's report gave the row a pass but spec/values.csv held no figure for it. The test that deletes the termination figures from a copy of the test build (tests/test_datasheet.py) found it. Only rows that the build did not run at all were stopped, so a truncated or mismatched values.csv would have produced a datasheet that claims rows it cannot show.

## Fix

A row without a figure is now accepted in two cases only. Its bench is one of the three that older CI runs lack (lane_short, offset, flow) and the build did not run it, which prints "not run", or the row stands on signoff/pending, which prints "not measured, pending". Every other row without a figure stops the generator with a message that names the row and the report's text for it.
