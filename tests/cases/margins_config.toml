# hand-written case for tests/test_margins_table.py: the project's part
include = "tests/cases/margins_limits.toml"

[[spec]]
name = "skew"
figure = "clk_tree.skew_ps"
min = -2
max = 2
unit = "ps"
corners = ["tt"]
reason = "a case of a row at one corner"
