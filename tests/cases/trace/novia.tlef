MANUFACTURINGGRID 0.005 ;
SITE unithd
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unithd
