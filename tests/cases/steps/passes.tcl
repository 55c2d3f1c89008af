puts "passing"
