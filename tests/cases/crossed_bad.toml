[[spec]]
name = "boost"
figure = "ctle.boost_db"
min = 
