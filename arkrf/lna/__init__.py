"""The noise-cancelling LNA of architecture section 3: its sizing (sizing.py) and the T_min
study (tmin.py)."""
