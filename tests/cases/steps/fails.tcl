puts "stopping as told"
exit 1
