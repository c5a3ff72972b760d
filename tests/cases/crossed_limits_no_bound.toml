# A row with neither bound

[[spec]]
name = "ref_startup"
figure = "ref_startup.iref_na"
unit = "nA"
