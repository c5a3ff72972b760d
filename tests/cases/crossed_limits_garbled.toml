# A row cut off in the middle

[[spec]]
name = "ref_startup"
figure = "ref_startup.iref_na
min = 1
