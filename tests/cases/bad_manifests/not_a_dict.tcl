# expect: not a valid description
dict create role
