|Rule             |Description                                                      |Value     
|-----------------|-----------------------------------------------------------------|----------
|Cnt.d            |5.14.  Cnt.d Min. GatPoly enclosure of Cont                      |0.07      
|Cnt.e            |5.14.  Cnt.e Min. Cont on GatPoly space to Activ                 |0.1 4     
