[[spec]]
name = "main"
figure = "prbs.eye_mv"
min = 12
