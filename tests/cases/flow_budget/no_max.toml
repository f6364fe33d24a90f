[[spec]]
name = "comparator_clock"
figure = "comparator.delay_ns"
max = 3

[[spec]]
name = "comparator_loop"
figure = "comparator.path_ns"
min = 3.33
unit = "ns"
corners = ["ss"]
