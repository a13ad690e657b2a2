# arkrf-primitives

(placeholder, written in the next commit)
