inputs: [A]
outputs: [Y]
functions: Y=A
