Logic bench, STATUS read after an access
========================================

The first planted-fault run passed the check that a RATIO change clears CODES_VALID although the
flag stayed set. The bench reads STATUS continuously by leaving REG_ADDR on it, and the check ran in
the same time step as the write task moved REG_ADDR back from RATIO. REG_RDATA had not yet followed,
so bit 4 was that of the RATIO value written (3), which is 0.

Every register access now ends on the first rising edge after REG_ADDR returns to STATUS, which
also covers a registered read-back.
