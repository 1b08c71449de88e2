[[spec]]
name = "osc_start"
figure = "osc.t_osc_us"
max = 40
unit = "us"

[[spec]]
name = "router_ron"
figure = "router.ron_pct"
max = 1
unit = "%"
corners = ["ss_cold"]
reason = "largest slow and cold"
