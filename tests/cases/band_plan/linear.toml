name = "linear"
ratio = 1.0
unit = {figure = "unit_ua", scale = 1.0}
offset = {figure = "unit_ua", scale = 0.0}
