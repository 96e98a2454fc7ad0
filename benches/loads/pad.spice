* Tester pad load
cpad pad 0 20p
