VERSION 5.7 ;
MACRO three_sites
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END three_sites
MACRO past_a_site
  CLASS CORE ;
  SIZE 1.381 BY 2.720 ;
  SITE unithd ;
END past_a_site
MACRO no_size
  CLASS CORE ;
  SITE unithd ;
END no_size
MACRO garbled_size
  CLASS CORE ;
  SIZE 1.380 BY two ;
  SITE unithd ;
END garbled_size
END LIBRARY
