[stiltra_case__inv
Y = "!A"
