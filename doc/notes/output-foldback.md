# Output folds back above the source current of S

The iphsweep bench at ss_cold and 1.62 V shows OUT at 0.04 V with 3 uA of photocurrent, after a linear range up to 1.68 uA. Above I(S), MS cuts off, the MSS source cannot supply Rf, and the loop loses its operating point. No binding row reaches this range (500 nA steps), and the 3 uA stretch rows belong to the model, which is not built. A clamp or a larger I(S) is left for the model's large-signal study.
