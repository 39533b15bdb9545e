# An exact tie keeps its former leaders

In the function bench an eight-way tie at 10 uA that followed the two-way tie kept cells 2 and 5 high for the whole slot, and so did one that followed the no-input slot. Nothing pulls equal cells apart, so the cells that led before the tie hold their lead for far longer than a slot (with mismatch the array picks one winner instead).

Fix in the bench: the tie slot judges INDEX and the flags (MULTI, VALID, NONE) and leaves ONE_HOT open, because the set of high bits in an exact tie depends on history.
