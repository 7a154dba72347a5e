inputs: [A, B]
outputs: [Y]
functions: Y=!(A&B)
