# Model bench refused decks whose operating point converged

## Failure

In the first whole run on the redrawn core (`signoff run signoff/sustz.toml`, 2026-12-23) the row model_agreement gave no value at tt. The model bench stopped with "model_sample_2.sp: Warning: Dynamic gmin stepping failed" and named five of its twenty mismatch decks.

## Cause

The bench treats any log line that says "failed" as a failed deck. In those decks ngspice's dynamic gmin stepping gave up, and the true gmin stepping that follows it completed the operating point, so every figure of those decks was valid.

## Fix

A failed gmin stepping counts only when no later "true gmin stepping completed" or "source stepping completed" line follows it in the same log (sustz/model.py, with four cases in tests/test_model.py). Every other failure line still fails the deck. The row then read 0.0225 % at tt (`signoff sim signoff/sustz.toml model --corner tt -j 4`) and 0.009 to 0.028 % at the five corners in the next whole run.
