# Datasheet test configuration
include = "limits.toml"

[[spec]]
name = "iq_hot"
figure = "iq.iq_ua"
max = 300
unit = "uA"
stretch = true
about = "controller current, fast and hot"
corners = ["ss_cold"]
