# Table cases

`values.csv` is a case written by hand for `tests/test_tables.py`, in the columns of the `spec/values.csv` that `signoff run` writes. It holds five corners, a row that runs at four of them (p4), a point that is missing at one corner (p4_handover, band 1 at ss_hot) and mismatch samples whose worst is neither the first nor the last.
