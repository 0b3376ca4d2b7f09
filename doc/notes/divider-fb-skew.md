# Divider: fb_b ahead of fb

The first cut took fb and fb_b from q and qb of one retiming flop. At typical fb_b fell 18 ps before fb rose, because q is qb through the flop's output inverter and qb also carried the detector's input gate. The detector compares fb against fb_b, so the skew becomes a static phase offset of about half of it. fb_b now comes from a second, identical flop fed with the complement of the counter bit, and both outputs are the q of a tspc_dff. The remaining skew (about 5 ps at typical, fb_b late) comes from the flop itself, whose q falls one stage later than it rises.
