# expect: inv_1 manifest: field 'kit.hd': a logic cell names its hd counterpart
dict create role logic
