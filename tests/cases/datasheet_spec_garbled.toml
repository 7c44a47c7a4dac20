kind = "models"

[[spec]]
name   = "settling"
figure = "settle.error_mv"
max    0.8
