[[spec]]
name = "main"
figure = "prbs.eye_mv"
min = 12

[[spec]]
name = "overload_hg"
figure = "overload.eye_mv"
min = 12
at = {lg = ["0"], ipp = ["100u"]}

[[spec]]
name = "overload_hg_pwd"
figure = "overload.pwd_ui"
min = -0.1
max = 0.1
at = {lg = ["0"], ipp = ["100u"]}

[[spec]]
name = "overload_lg"
figure = "overload.eye_mv"
min = 15
at = {lg = ["1"], ipp = ["1m"]}
