|Rule             |Description                                                      |Value     
|-----------------|-----------------------------------------------------------------|----------
|Cnt.e            |5.14.  Cnt.e Min. Cont on GatPoly space to Activ                 |0.14      
|Cnt.f            |5.14.  Cnt.f Min. Cont on Activ space to GatPoly                 |0.11      
|M1.a             |5.16.  M1.a Min. Metal1 width                                    |0.16      
|Cnt.f            |5.14.  Cnt.f Min. Cont on Activ space to GatPoly                 |0.12      
