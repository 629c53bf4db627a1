# python3 -m tairo.checks.pixel_balance at commit 4bd5c77, on the netlist that
# signoff extract signoff/column.toml pixel wrote at that commit. pF.

[tt_m40]
capacitor = 7.6792
gate = 65.4047
whole_pix = 73.9969
whole_ref = 73.9995

[tt_85]
capacitor = 7.6792
gate = 60.6420
whole_pix = 69.2403
whole_ref = 69.2430
