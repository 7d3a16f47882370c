* static code and mode inputs through 1 kohm, from .param code and mode
vcode code_in 0 {code}
.include codebits.inc
