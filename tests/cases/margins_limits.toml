# hand-written case for tests/test_margins_table.py: a locked part
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105

[[spec]]
name = "bandwidth"
figure = "predriver.bandwidth_ghz"
min = 12
unit = "GHz"

[[spec]]
name = "errors"
figure = "lane.errors"
max = 0
unit = "bits"

[[spec]]
name = "ber_height"
figure = "model.ber_eye_height_mv"
min = 60
unit = "mVppd"
stretch = true

[[spec]]
name = "supply_loss"
figure = "supply.eye_loss_pct"
max = 20
unit = "%"
