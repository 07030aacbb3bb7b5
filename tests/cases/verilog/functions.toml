# Output functions of the made-up cases, in Liberty's syntax
[stiltra_case__adder]
COUT = "(A&B) | (CIN&(A^B))"
SUM = "A^B^CIN"

[stiltra_case__inv]
Y = "!A"
