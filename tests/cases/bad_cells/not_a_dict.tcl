# expect: does not evaluate to a dict
# Not a description at all.
list a b c
